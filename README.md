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

All figures are from one run of `make signoff` on this release: `signoff run` on
`signoff/downconverter.toml` at the five locked corners (tt, ss_cold, ss_hot, ss_hot_lowrc, ff_cold) and on
`signoff/lo_quadrature.toml`. The lo_quadrature is simulated from its extracted layout (capacitance only)
in every bench of both configurations. The balun, mixers, VGAs and bias are schematics with estimated wire
loads. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis.

| Figure | Limit | Result (worst, where) | Status |
|---|---|---|---|
| Conversion gain at the highest state, worse of I and Q | 18 dB or more | 24.55 dB (ss_hot_lowrc); 31.17 dB at tt | met |
| Gain range, highest to lowest state | 14 to 18 dB | 15.58 (ff_cold) to 16.42 dB (ss_cold) | met |
| Smallest step between adjacent gain states | 0.1 dB or more | 4.72 dB (ss_cold) | met |
| Baseband -3 dB bandwidth, each sideband | 170 to 380 MHz | 187.6 (ss_hot) to 343.8 MHz (ss_hot_lowrc) | met |
| Image rejection | 20 dB or more | 40.82 dB (ss_hot); 45.5 dB at tt | met |
| Image rejection, 20 mismatch samples at tt | 20 dB or more | 26.73 dB worst, 36.2 dB mean | met |
| I/Q phase error at the switch gates, 2.40 to 2.50 GHz | 3 degrees or less | 1.105 degrees (ss_hot, 2.50 GHz) | met |
| I/Q phase error, 20 mismatch samples at tt | 3 degrees or less | 0.97 degrees (2.40 GHz) | met |
| Phase error of lo_quadrature alone, extracted (`signoff/lo_quadrature.toml`) | 3 degrees or less | 1.095 degrees (ss_hot, 2.50 GHz) | met |
| Output 1 dB compression at the highest state, ss_cold | -10 dBm or more | -2.21 dBm (I), -2.16 dBm (Q) | met |
| Test-mode step against RF-mode step | 0.5 dB or less | 0.139 dB (ss_cold); 0.073 dB worst of 20 samples at tt | met |
| Test-mode gain less RF-mode gain (project row) | 0 to 4 dB | 1.14 (ff_cold) to 2.60 dB (ss_hot) | met |
| Held switch gates in test mode (project row) | 90% of VDD or more | 100% | met |
| Power in RF mode at tt | 110 mW or less | 93.4 mW | met |
| Noise figure, DSB, estimated from `.noise` at tt | 12 dB or less | 8.03 to 8.35 dB (SSB 11.36 dB) | met |
| Input return loss, 2.40 to 2.50 GHz | 10 dB or more | 14.91 dB (ff_cold) | met |
| Phase margin of the LO drivers' bias loop | 45 degrees or more | 88.7 degrees (ss_hot_lowrc) | met |
| Time to full LO swing after supply ramp or TEST release | 1000 ns or less | 16.7 ns (ss_hot) | met |
| Verilog-A model against transistors; sequencer bench, reset test and OpenROAD flow | see `signoff/pending` | not built | pending |

`signoff run` ends in SIGNOFF OPEN on `signoff/downconverter.toml`, where the six model, sequencer and flow
rows are not built yet and are listed, and in SIGNOFF PASS on `signoff/lo_quadrature.toml`. The drawn block,
its extracted capacitance and its phase error against the schematic are in `doc/lo_quadrature.rst`.
The crossings that no locked corner holds are in `doc/crossings.rst`. What is not built or not met is listed,
with its reason, in `signoff/pending`, which the test command prints.

## Use

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow under `FLOW_HOME`,
GNU make and patch, the sky130A kit under `PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the channel at typical and print its figures:

    python3 -m pip install numpy scipy pytest && make channel

Pass the tests (the layout, the measurement tests, then `signoff run` on every configuration in `signoff/`):

    make test

The gain sequencer has three targets of its own. `make sequencer` maps it to sky130_fd_sc_hd cells and writes
its transistor netlist, and `make netlists` calls it. `make -s sequencer-bench` runs its self-checking bench and
its reset test in Icarus, on the RTL and on the mapped netlist. `make sequencer-flow` takes it through the stock
OpenROAD flow to GDS in about a minute, then prints its slack at the slow and fast corners and its violations.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws lo_quadrature from `layout/lo_quadrature.tcl` into `build/layout/lo_quadrature.gds` |
| `make layout-png` | writes the layout picture `doc/lo_quadrature_layout.png` |
| `make crossings` | runs the short benches at the crossings of `benches/crossings.toml` (`doc/crossings.rst`) |
| `make review-stuck-hold`, `make review-weak-hold`, `make review-noise-injection` | design review runs R8, R13 and R12 |
| `make review-test-toggle` | the sequencer's cells at transistor level through four strobes and a TEST toggle within a strobe, at tt, ss_cold and ff_cold |

## Contents

| Folder | What it holds |
|---|---|
| `xschem/` | leaf cells: `balun`, `mixer`, `lo_quadrature`, `vga`, `bias` |
| `rtl/` | the gain sequencer, SystemVerilog |
| `logic/` | the sequencer's Icarus benches, its Yosys script and the converter from mapped Verilog to SPICE |
| `flow/` | the sequencer's OpenROAD flow script, its flow settings and its constraints |
| `layout/` | the Magic script that draws lo_quadrature, and the script for its picture |
| `spice/` | the top level `downconverter`, hand-written SPICE |
| `benches/` | ngspice decks, one a bench, `channel.inc`, the whole-channel fixture, and the configurations for the crossings and the review runs |
| `measure/` | Python measurements that read what the decks write |
| `signoff/` | the two configurations (`downconverter`, `lo_quadrature`), the locked limits and the pending list |
| `tests/` | measurement tests, their synthetic inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures met so far, the drawn LO block and its picture, and the crossings |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| RF_IN | input | 2.45 GHz IF from 50 ohm. It is DC-coupled on chip and sits at 0.37 V (operating point of `input_match` at tt, schematic), so it needs a DC block on the board: grounded through 50 ohm it moves the balun's CG current from 2.3 to 6.1 mA and the return loss from 16.3 to 12.5 dB (review of the first release, R19, schematic) |
| LO_P, LO_N | input | 2.40 to 2.50 GHz, 0 dBm from 100 ohm differential, DC level 0 V |
| IBIAS | input | 100 uA pushed into the pin, from a source with 1 Mohm or more in parallel |
| GAIN1, GAIN0 | input | gain code, 3 is the highest gain |
| TEST | input | 1 holds LOI_P and LOQ_P high and LOI_N and LOQ_N low |
| I_P, I_N, Q_P, Q_N | output | baseband, DC-coupled, for 100 ohm differential and 1 pF per side |
