# veniq-downconverter

SKY130 IP for the second conversion of a Ku-band digital beam-forming receiver. The channel takes the
2.45 GHz IF single-ended from 50 ohm, converts it to differential in a CMOS active balun and mixes it to
baseband in two double-balanced nMOS Gilbert mixers driven in quadrature. A two-stage RC polyphase filter
with self-biased inverter chains makes the quadrature LO. Two DC-coupled nMOS VGAs with switched source
degeneration give four gain states and drive differential I/Q into 100 ohm. A 7-bit current trim at each
VGA input, set by a comparator and a successive-approximation search on seven strobes, nulls the output's DC
offset. A test pin holds the LO drivers static so that a production tester can read each gain state with a
1 MHz tone and run the offset calibration without an LO.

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
IBIAS -------> bias (mirrors) --> balun, mixers, vgas, offset_dacs

STROBE, RESET_N, TEST, CAL --> pin_schmitt --> gain_sequencer --> gain code to both vgas
                                                    ^      |
                               comparator decisions |      v trim codes
                                               offset_dac (I), offset_dac (Q), at the vga inputs
```

## Results

`make signoff` runs `signoff run` on `signoff/downconverter.toml` at the five locked corners (tt, ss_cold,
ss_hot, ss_hot_lowrc, ff_cold) and on `signoff/lo_quadrature.toml`. In the channel configuration the
balun, mixers, VGAs, bias, offset trims and Schmitt triggers are schematics with estimated wire loads,
lo_quadrature is its drawn layout extracted with capacitance only, and the logic is the flow's routed
netlist on the kit's cell transistors. The RF benches run the analog channel with its codes held by
sources; `test_mode`, `sequencer_pins` and `offset_calibration` run the logic at transistor level. The
block configuration extracts lo_quadrature with wire resistance. The datasheet's results table comes
from this release's CI run on a clean clone of commit 907d5e3 (SIGNOFF OPEN, trim_range open); the
headline figures below are still those of the third release's `make signoff` (commit d922e0c). The offset
calibration's own figures are in the datasheet's calibration section.

| Figure | Limit | Result (worst, where) |
|---|---|---|
| Conversion gain at the highest state | 18 dB or more | 24.35 dB (ss_hot_lowrc); 30.97 dB at tt |
| Gain range | 14 to 18 dB | 15.58 (ff_cold) to 16.42 dB (ss_cold) |
| Baseband -3 dB bandwidth, each sideband | 170 to 380 MHz | 184.7 (ss_hot) to 359.4 MHz (ff_cold) |
| Image rejection | 20 dB or more | 38.81 dB (ss_hot); 27.23 dB worst of 20 mismatch samples at tt |
| I/Q phase error at the switch gates | 3 degrees or less | 1.339 degrees (ss_hot); block alone with wire resistance 1.123 degrees |
| Output 1 dB compression, ss_cold | -10 dBm or more | -2.33 dBm |
| Test-mode step against RF-mode step | 0.5 dB or less | 0.123 dB (ss_cold) |
| Power in RF mode at tt | 110 mW or less | 93.6 mW |
| Verilog-A model against transistors | 0.5 dB or less | 0.089 dB (ss_hot_lowrc) |
| Sequencer bench, reset test, OpenROAD flow | 0 failures, 0 unknowns, slack 0 or more | 0, 0, setup 3.797 ns, hold 0.177 ns, 0 violations |

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. The drawn
block is described in `doc/lo_quadrature.rst`, the crossings that no locked corner holds in
`doc/crossings.rst`, the long model sweeps in `doc/sweeps.rst`, the design reviews in
`doc/design_review.rst` and the design failures in `doc/design_failures.rst`.

## Use

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow under `FLOW_HOME`,
OpenVAF, GNU make and patch, the sky130A kit under `PDK_ROOT`, Python 3 with numpy, matplotlib,
scipy and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the channel at typical and print its figures:

    python3 -m pip install numpy scipy pytest matplotlib && make channel

Pass the tests (the layout, the measurement tests, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` on a clean clone of commit 907d5e3, with HOME empty on 8 cores, ended the channel configuration
in SIGNOFF OPEN (39 of 40 spec items, trim_range open on the pending list, faults 5 of 5) and lo_quadrature in SIGNOFF
PASS, with exit status 0, in 2 h 1 min 14 s, far over the 30 minutes that CI should take: the calibration and test-mode benches simulate
the routed logic at transistor level, and its cells take about 88% of every time point.

`make` with no target builds every view: the netlists, the model, the layout and the routed sequencer.

The gain sequencer and the offset search share one module with three targets of its own. `make sequencer`
takes it through the stock OpenROAD flow in `build/seq/flow` and writes the routed netlist as SPICE on the
kit's cells with Yosys's `write_spice`, and `make netlists` calls it. `make -s sequencer-bench` runs its
self-checking bench and its reset test in Icarus, on the RTL and on the routed netlist. `make sequencer-flow`
runs the flow again in its own folder and prints the slack at the slow and fast corners and the violations.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws lo_quadrature from `layout/lo_quadrature.tcl` into `build/layout/lo_quadrature.gds` |
| `make layout-png` | writes the layout picture `doc/lo_quadrature_layout.png` |
| `make crossings` | runs the short benches at the crossings of `benches/crossings.toml` (`doc/crossings.rst`) |
| `make review-stuck-hold`, `make review-weak-hold`, `make review-noise-injection` | design review runs R8, R13 and R12 |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make sweeps` | the model's two-tone and image-rejection sweeps at every corner (`doc/sweeps.rst`) |
| `make plots`, `make schematic-png`, `make datasheet-table` | the datasheet's curves (matplotlib), its schematic pictures (xschem on xvfb-run) and its results table from the last `make signoff` |
| `make review-rail-droop` | review run R21, supply collapse in the drawn block with wire resistance |
| `make review-self-mixing` | the offset calibration with a -40 dBm tone at the LO frequency on RF_IN, standing in for the board's self-mixing |

## Contents

| Folder | What it holds |
|---|---|
| `xschem/` | leaf cells: `balun`, `mixer`, `lo_quadrature`, `vga`, `bias`, `offset_dac`, `pin_schmitt` |
| `rtl/` | the gain sequencer and offset search, SystemVerilog |
| `logic/` | the sequencer's Icarus benches, the Yosys script that writes the routed netlist as SPICE, and its pin-order check |
| `flow/` | the sequencer's OpenROAD flow script, its flow settings and its constraints |
| `layout/` | the Magic script that draws lo_quadrature, and the script for its picture |
| `spice/` | the top level `downconverter`, hand-written SPICE |
| `benches/` | ngspice decks, one a bench, `channel.inc`, the whole-channel fixture, and the configurations for the crossings and the review runs |
| `model/` | the Verilog-A model of the channel |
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
| GAIN1, GAIN0 | input | gain code in RF mode, 3 is the highest gain |
| TEST | input | 1 holds LOI_P and LOQ_P high and LOI_N and LOQ_N low, and hands the gain code to the sequencer |
| STROBE | input | in test mode with CAL at 0 each rising edge steps the gain code by one, 3 wraps to 0; with CAL at 1 each strobe is one step of the offset calibration. Schmitt-trigger input, 1 us edges or faster |
| RESET_N | input | 0 clears the sequencer's count to 0 and sets both trim codes to mid-scale. Schmitt-trigger input |
| CAL | input | 1 runs the offset calibration on the strobes, 0 holds the trim codes |
| I_P, I_N, Q_P, Q_N | output | baseband, DC-coupled, for 100 ohm differential and 1 pF per side |
