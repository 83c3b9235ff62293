# veniq-downconverter

SKY130 IP for the second conversion of a Ku-band digital beam-forming receiver. The channel takes the
2.45 GHz IF single-ended from 50 ohm, converts it to differential in a CMOS active balun and mixes it to
baseband in two double-balanced nMOS Gilbert mixers driven in quadrature. A two-stage RC polyphase filter
with self-biased inverter chains makes the quadrature LO. Two DC-coupled nMOS VGAs with switched source
degeneration give four gain states and drive differential I/Q into 100 ohm. A test pin holds the LO drivers
static so that a production tester can read each gain state with a 1 MHz tone.

```
            +---------+  bal_p/n  +-----------+ mix_i_p/n +---------+
RF_IN ----->|  balun  |---------->| mixer (I) |---------->| vga (I) |----> I_P, I_N
 (50 ohm)   | CG / CS |     |     +-----------+           +---------+
            +---------+     |     +-----------+ mix_q_p/n +---------+
                            +---->| mixer (Q) |---------->| vga (Q) |----> Q_P, Q_N
                                  +-----------+           +---------+
                                    ^ loi_p/n   ^ loq_p/n      ^ GAIN1, GAIN0
LO_P, LO_N --> +--------------------------------+              |
 (100 ohm)     | lo_quadrature: RC polyphase    |<-- TEST
               | and four inverter chains       |
               +--------------------------------+
IBIAS -------> bias (mirrors) --> balun, mixers, vgas
```

## Results

All figures are from schematic simulation in ngspice with the kit's models, from one full run of
`signoff run signoff/downconverter.toml` on this release (five locked corners: tt, ss_cold, ss_hot,
ss_hot_lowrc, ff_cold). The noise figure is an estimate from `.noise` with the LO held static, because
ngspice has no periodic noise analysis.

| Figure | Limit | Result (worst, where) | Status |
|---|---|---|---|
| Conversion gain, state 3 | at least 18 dB | 24.2 dB (ss_hot_lowrc); 30.5 dB at tt | met |
| Image rejection | at least 20 dB | 50.7 dB (ff_cold) | met |
| Gain range, state 3 to state 0 | 14 to 18 dB | 15.64 to 16.29 dB | met |
| Smallest gain step | at least 0.1 dB | 4.63 dB (ss_cold) | met |
| Baseband -3 dB bandwidth, each sideband | 170 to 380 MHz | 186.7 MHz (ss_hot) to 342.4 MHz (ss_hot_lowrc) | met |
| I/Q phase error at the switch gates, 2.40 to 2.50 GHz | at most 3 deg | 0.72 deg (ss_hot, 2.50 GHz) | met |
| I/Q phase error, 20 mismatch samples at tt | at most 3 deg | 1.61 deg | met |
| Output 1 dB compression, state 3 | at least -10 dBm | -2.1 dBm (ss_cold) | met |
| Test-mode step against RF-mode step | at most 0.5 dB | 0.14 dB (ss_cold) | met |
| Power, RF mode | at most 110 mW | 75.0 mW (tt) | met |
| LO self-bias loop phase margin | at least 45 deg | 93.5 deg (ss_hot_lowrc) | met |
| LO start-up after supply ramp or TEST release | at most 1000 ns | 16.3 ns (ss_hot) | met |
| Noise figure, static-LO estimate (stretch) | at most 12 dB | 22.5 dB (tt) | missed |
| Input return loss, 2.40 to 2.50 GHz (stretch) | at least 10 dB | 14.9 dB (ff_cold) | met |

The phase rows are specified on the extracted polyphase filter and drivers. No layout exists yet, so they
are judged on the schematic here. What is not built or not met is listed, with its reason, in
`signoff/pending`, which the test command prints.

## Use

The project needs ngspice, xschem, the sky130A kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest,
and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the channel at typical and print its figures:

    python3 -m pip install numpy scipy pytest && make channel

Pass the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

    make test

## Contents

| Folder | What it holds |
|---|---|
| `xschem/` | leaf cells: `balun`, `mixer`, `lo_quadrature`, `vga`, `bias` |
| `spice/` | the top level `downconverter`, hand-written SPICE |
| `benches/` | ngspice decks, one a bench, and `channel.inc`, the whole-channel fixture |
| `measure/` | Python measurements that read what the decks write |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their synthetic inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review and the design failures met so far |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| RF_IN | input | 2.45 GHz IF from 50 ohm, DC-coupled on chip (block DC on the board) |
| LO_P, LO_N | input | 2.40 to 2.50 GHz, 0 dBm from 100 ohm differential, DC level 0 V |
| IBIAS | input | 100 uA pushed into the pin |
| GAIN1, GAIN0 | input | gain code, 3 is the highest gain |
| TEST | input | 1 holds LOI_P and LOQ_P high and LOI_N and LOQ_N low |
| I_P, I_N, Q_P, Q_N | output | baseband, DC-coupled, for 100 ohm differential and 1 pF per side |
