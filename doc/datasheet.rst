Downconverter channel datasheet
===============================

The downconverter is the second conversion of a Ku-band digital beam-forming receiver, in SKY130 at
1.8 V. It takes the 2.45 GHz IF single-ended from 50 ohm, converts it to differential in a CMOS active
balun (common gate and common source), and mixes it to baseband in two double-balanced nMOS Gilbert
mixers driven in quadrature. A two-stage RC polyphase filter followed by four self-biased inverter
chains makes the quadrature LO from a differential 0 dBm LO. The mixer loads form the first-order
low-pass that sets the baseband corner near 250 MHz. Two DC-coupled nMOS VGAs with switched source
degeneration give four gain states about 5 dB apart and drive differential I and Q into 100 ohm. A 2-bit
gain sequencer lets a production tester step through the states with one strobe line while the LO is
held static.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - RF_IN
     - input
     - 2.45 GHz IF from 50 ohm. It is DC-coupled on chip and sits at 0.37 V, so the board must place a DC
       block in series. Grounded through 50 ohm, the pin moves the balun's CG current from 2.3 to 6.1 mA and the
       return loss from 16.3 to 12.5 dB (design review R19, ``input_match`` at tt on the schematic).
   * - LO_P, LO_N
     - input
     - 2.40 to 2.50 GHz, 0 dBm from 100 ohm differential, DC level 0 V
   * - IBIAS
     - input
     - 100 uA pushed into the pin, from a source with 1 Mohm or more in parallel
   * - GAIN1, GAIN0
     - input
     - gain code in RF mode, 3 is the highest gain
   * - TEST
     - input
     - 1 holds LOI_P and LOQ_P high and LOI_N and LOQ_N low, and hands the gain code to the sequencer
   * - STROBE
     - input
     - with CAL at 0 and TEST at 1, each rising edge steps the sequencer's count by one, 3 wraps to 0;
       with CAL at 1, each strobe runs one step of the offset calibration
   * - RESET_N
     - input
     - 0 clears the sequencer's count to 0, sets both trim codes to mid-scale (64) and clears both
       comparators' decisions to 0, asynchronously
   * - CAL
     - input
     - 1 runs the DC-offset calibration on the strobes, 0 holds the trim codes
   * - I_P, I_N, Q_P, Q_N
     - output
     - baseband, DC-coupled, for 100 ohm differential and 1 pF per side

GAIN1, GAIN0, TEST, STROBE, RESET_N and CAL are 1.8 V CMOS inputs. STROBE, RESET_N, TEST and CAL enter
through Schmitt triggers, so a tester edge as slow as 1 us (10 to 90%) through 500 ohm steps the logic
once. TEST and CAL only select and enable, and have them so that a slow edge draws no crossover current in
the logic and the timing takes one input transition for every pin.

Application conditions
----------------------

Every figure below holds under these conditions, which are also those of the benches.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply, temperature
     - 1.62 to 1.98 V, -40 to 85 C
   * - IF source
     - 50 ohm, DC-blocked, -40 dBm for the small-signal figures
   * - LO source
     - 0 dBm into 100 ohm differential, 2.40 to 2.50 GHz
   * - Reference current
     - 100 uA into IBIAS
   * - Output load
     - 100 ohm differential and 1 pF on each output
   * - Corners
     - tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives),
       ss_hot_lowrc (1.62 V, 85 C, low passives) and ff_cold (1.98 V, -40 C, low passives)

Results
-------

The table comes from ``make signoff`` on the commit that it names, which runs ``signoff run`` on
``signoff/downconverter.toml`` and ``signoff/lo_quadrature.toml``; here it is the CI run on a clean clone
of commit 44d99f7, which ended in SIGNOFF PASS on both configurations (the README says more). The prose
figures below that name no run are still the third release's (commit d922e0c). In the channel configuration the
balun, mixers, VGAs, bias, trims, comparators and Schmitt triggers are schematics with junction areas and
estimated wire loads, lo_quadrature is its drawn layout extracted with capacitance only, and the logic is
the flow's routed netlist on the kit's cell transistors, whose layouts are extracted with capacitance
only. The RF benches run the analog channel with its gain and trim codes held by sources through 500 ohm,
because the logic holds them still while those figures are measured; ``test_mode``, ``sequencer_pins``
and ``offset_calibration`` run the logic at transistor level. The last column of each row says which
netlist made the figure. Mismatch rows use 20 samples at tt with a fixed seed. The noise figure is an estimate from
``.noise`` at the mixers' operating points, because ngspice has no periodic noise analysis; the switching
mixer is represented by the LO fundamental alone at the low end and by the odd harmonics of a square-wave
LO at the high end (7.97 to 8.28 dB, SSB 11.29 dB).

.. include:: datasheet_results.rst

The drawn lo_quadrature is judged on its own with wire resistance in ``signoff/lo_quadrature.toml``: its
phase error at the switch-gate loads is 0.153 to 1.123 degrees (tt at 2.50 GHz to ss_hot at 2.50 GHz)
against the specification's 3 degrees, with DRC clean and LVS matched (same ``make signoff``). The channel
simulates the capacitance-only extraction of the same drawing, which keeps CI within its time; the
figures of both extractions, corner by corner, are in the note on the drawn LO block.

Output compression at ss_cold is -2.23 dBm (I) and -2.33 dBm (Q), with the VGA compressing first (1.85 dB
of the drop at -29 dBm in, against 0.07 dB in the mixer). The power at tt is 93.6 mW.

Curves
------

``make plots`` simulates these curves with ``signoff sim`` and draws them with ``measure/plots.py``; each
PNG names its run in its metadata. The curves below are from ``make plots`` on commit 86265a0.

.. image:: datasheet_gain_frequency.png

Converted gain at the highest state against baseband frequency, on both sidebands of the LO, at tt and at
the two corners that bound the bandwidth (ss_hot and ss_hot_lowrc).

.. image:: datasheet_gain_states.png

Conversion gain per state in RF mode at 20 MHz, the worse of I and Q, from the RF half of ``test_mode``
(the analog channel with its gain code from sources) at each corner.

.. image:: datasheet_phase_error.png

Phase error at the switch gates against LO frequency at the five corners, with the spread of the 20
mismatch samples at tt.

.. image:: datasheet_compression.png

Output power against input power at the highest state, ss_cold.

Gain control and test mode
--------------------------

In RF mode GAIN1 and GAIN0 set the VGA code directly. The four states are about 5 dB apart (smallest step
4.72 dB at ss_cold) and span 15.6 to 16.4 dB over the corners, on the third release's bench with ideal
sources for the bias block and the balun. With the bias block, the balun and the LO drivers as
transistors the range is 16.07 dB and the smallest step 5.10 dB at tt (``signoff sim`` of ``gain_steps``,
schematic, this release).

In test mode the tester sets TEST, turns the LO off and applies a 1 MHz tone at RF_IN. The inverter
chains then hold each mixer's switches static, so the mixers pass the tone to the VGAs as linear
amplifiers, and the tester reads each gain state at 1 MHz without an LO. The sequence the ``test_mode``
bench runs, at every corner, is:

1. TEST is held at 1 and the 1 MHz tone at -52 dBm is on, with GAIN1 and GAIN0 low.
2. RESET_N is released at 0.5 us, and the code reads 0.
3. Four STROBE edges, at 4.1, 5.6, 7.1 and 8.6 us, step the code to 1, 2, 3 and back to 0.
4. Each code is read over one 1 MHz period that ends 0.1 us before the next edge.

Each test-mode step is held to its RF-mode step within 0.5 dB (0.123 dB worst, ss_cold). The gain after
the fourth strobe matches the gain after reset within 0.1 dB, which shows the wrap (0.018 dB worst). A
test-mode gain within 0 to 4 dB of the RF-mode gain and switch gates held within 90% of their rails are
project rows that catch a weak hold, which the steps alone would not. The tester's tone is -52 dBm because
at -40 dBm state 3 compresses at ff, 1.98 V, -40 C, high passives (design review R32); the ``test_mode``
bench at that crossing reads the state-3 gain within 0.041 dB of its gain at -60 dBm at -50 dBm and within
0.010 dB at -55 dBm (``signoff sim`` of ``test_mode`` at ff_cold_highrc, swept over the tone level, on the
schematic, before the offset trim was added).

The logic pins take a tester's slow edges. The ``sequencer_pins`` bench drives STROBE, RESET_N and TEST
through 500 ohm with 1.25 us linear edges (1 us from 10 to 90%) into the Schmitt triggers and the routed
sequencer at transistor level, and four strobes read codes 1, 2, 3 and 0 at every corner. During a fifth
strobe TEST falls and rises again, and the code reads the pins and then the count, each bit within 10% of a
rail (tt). The slowest STROBE edge that the benches cover is 1 us from 10 to 90%.

The sequencer and the offset search are one synthesisable SystemVerilog module. Its self-checking bench,
which also checks the codes found against a comparator model for offsets beyond both ends of the range,
near zero and of each sign, and its reset test run in Icarus on the RTL and on the routed netlist with 0
failures and 0 unknown outputs. The stock OpenROAD flow for sky130_fd_sc_hd routes it as 110 cells and
1128 transistors with no violation, with 4.705 ns of setup slack and 0.065 ns of hold slack at the slow and
fast corners with a 5% derate, the inputs given the tester's transition (``sequencer`` and
``sequencer_flow`` in the CI run of commit 44d99f7).

DC-offset calibration
---------------------

The outputs are DC-coupled into the converters, so the channel's own offset (mixer loads, VGA pairs and LO
self-mixing) reaches their thresholds. Each channel has a 7-bit current trim at its VGA input: every bit
steers a binary-weighted sink to one side of the mixer load, and a higher code moves OUT_P - OUT_N down.
The sinks mirror a beta multiplier of their own, whose current is n*UT*ln(8) across 13 copies of the mixer
load resistor. Its current follows the load poly, which sets the step's size at the input, and rises with
temperature, which makes up for the VGA's gain falling when hot. The comparator's preamplifier keeps the
10 uA reference from the bias block. The code's middle lies between 63 and 64, so the trim reaches either sign by
half a step less than 64 steps. A comparator reads the sign of each channel's output offset through an RC
low-pass (12 to 16 MHz) that keeps its input off the outputs and removes the LO ripple, a cascoded
preamplifier with a gain near 11, and a StrongARM latch clocked by STROBE. RESET_N low clears the decision
latch behind it, so COMP starts at 0 from power-up instead of at the latch's mid-rail balance point
(``comparator_clear`` in the results table).

The search runs in the sequencer's module. On each rising STROBE with CAL at 1 the comparators latch, and
on the falling edge the logic keeps or clears the bit under test and sets the next one, most significant
first. After seven strobes both codes stand, and they hold while CAL is 0. The strobes do not step the gain
count while CAL is 1.

A calibration goes as follows:

1. Set the mode, and in RF mode the gain state on GAIN1 and GAIN0. In RF mode the LO must run at 0 dBm
   and RF_IN must see its board source with no signal; without the LO the mixers sit at arbitrary levels
   and the codes found mean nothing. In test mode (TEST at 1, no LO) the calibration runs against the
   test-mode offset.

   The mixers do not chop their own offset in test mode, so that offset spreads far wider than in RF mode
   and on some dice lies beyond the trim's reach. There the search ends with the code at 0 or 127 and the
   offset is not nulled, so the test-mode residual is no screen for the RF-mode calibration. Its row in
   the results table is met on the nominal die at tt, and counts a code at the end of its range with the
   offset beyond that end as met.
2. Pulse RESET_N low. Both codes go to mid-scale (64), and the gain count goes to 0. In test mode the
   count is the gain code, so step it to the wanted state after this pulse, with CAL at 0 (three strobes
   for state 3).
3. Raise CAL at least 8 ns before the first calibration strobe, and give that strobe at least 60 ns after
   the LO starts, so that the outputs and the comparators' low-pass settle.
4. Give seven strobes, each high for 10 ns or more and low for 70 ns or more (period 80 ns or more). The
   high time holds the comparator's decision (5 ns or less) before the falling edge registers it; the
   low time is what a 32 mV trim step needs to settle at the comparator to 0.5 mV at ss_hot.
5. Drop CAL at least 10 ns after the seventh falling edge. The codes hold until the next RESET_N.

A calibration holds for the gain state and temperature at which it ran: the offsets at the other states
after a state-3 calibration are in the results table, and they are not nulled. Recalibrate after a gain
change and after a large temperature change.

.. list-table:: Trim and comparator, schematic, ``offset_trim`` and ``offset_dac`` at the five corners and
   20 mismatch samples at tt, from the CI run of commit 44d99f7 (``make signoff`` in ``.ci/run`` on a clean
   clone); the results table gives each row by corner
   :header-rows: 1

   * - Figure
     - Value
   * - trim step, 63 to 64, state 3
     - 0.49 (ff_cold) to 0.86 mV (ss_hot)
   * - trim reach from the middle, state 3, smaller end
     - 47.4 (ss_cold) to 55.0 mV (ss_hot)
   * - gain change at full-scale trim, state 3
     - 0.065 dB at tt
   * - comparator offset
     - 0.39 mV sigma (20 samples, tt)
   * - comparator noise, referred to its input (printed, no row)
     - 88 (ss_cold) to 135 uV rms (ss_hot_lowrc)
   * - low-pass pole, load added to each output at 250 MHz
     - 12.2 to 16.4 MHz, 9.2 fF or less
   * - comparator decision after the rising strobe, 0.5 mV input
     - 1.86 (ff_cold) to 4.58 ns (ss_hot)
   * - static current of one channel's trim, comparator and reference
     - 88.5 (ss_cold) to 138.0 uA (ss_hot_lowrc)

.. include:: datasheet_calibration.rst

The table comes from the CI run of commit 44d99f7, in which the RF-mode deck solves with trtol=12 to fit
CI's time: at ff_cold that setting put the offsets up to 0.30 mV from the solver's default (residual 0.15
against 0.45 mV, the same codes), and at tt within 0.05 mV (the bench's comment gives the runs). With the
smaller routed logic the ff_cold residuals read 0.06 / 0.36 mV against 0.12 / 0.15 mV in the CI run of
a4b01d6, with the same codes, an error of the same size on other time points; the other corners read the
same to two decimals. The
calibration at the crossings is in the crossings note.

LO leakage into RF_IN must stay at about -46 dBm or less. With a -40 dBm tone at the LO frequency on
RF_IN, standing in for what the board reflects (``make review-self-mixing``, ``signoff sim`` at tt on
commit 4450a86), the offsets before calibration were -77.5 mV (I) and -70.1 mV (Q), beyond the trim's reach
of 52.5 mV at tt: both codes ran to 0, the end of their range, and 26.4 / 18.9 mV were left. Self-mixing DC
grows with the leaked amplitude, so scaled from this one run (not simulated at other levels) the reach at
tt is used up at about -43.4 dBm; the smallest reach of any corner, 47.4 mV at ss_cold, less about 10 mV
for the channel's own mismatch offsets, is used up at about -46.3 dBm if the leak's DC there is as at tt.

Without mismatch the channel's offset is a few tenths of a millivolt at every corner, so these runs show
that the search settles on the code nearest the null, within half a step, but do not exercise its range.
Over 20 mismatch samples at tt (``signoff sim`` of ``offset_calibration`` on commit b1b4b6d, the run of
``make review-calibration-mismatch``) the offsets before calibration spread from -8.61 to 7.34 mV (I) and
-16.50 to 10.69 mV (Q), the codes from 53 to 72 and 44 to 76, and the residual of the worse path from 0.23
to 1.90 mV (-1.90 mV on I in sample 20). The residual's sigma was 0.71 mV on I and 0.47 mV on Q, against the
comparator's own offset of 0.39 mV sigma and a step of at most 1 mV; what widens the spread on I was not
traced. The row runs in CI from commit 44d99f7, whose run gave the same figures (the table above, last
row).

The planted fault with the comparator's low-pass wired to the
opposite outputs drives both codes to an end of their range, which the test-mode residual row catches.

Behavioural model
-----------------

``model/downconverter_model.va`` is a Verilog-A model of the channel, compiled with OpenVAF (``make
model``). It holds the gain of each state, the first-order baseband pole, tanh output compression, the I/Q
gain and phase imbalance, the input resistance, and the output resistance and common mode. The ``model``
bench fits its parameters at each corner from block runs (the whole channel for the front end and the
pole, the VGA and bias alone for the gain states and compression), then runs the model in the
conversion, bandwidth and compression benches. Its conversion gain agrees with the transistors' within
0.5 dB at every corner (0.102 dB worst, ss_hot_lowrc). The model's own figures, from the same ``make
signoff``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error (dB)
     - Bandwidth (MHz)
     - Image rejection (dB)
     - OP1dB (dBm)
     - Fitted pole (MHz)
   * - tt
     - 0.063
     - 247.1 to 247.8
     - 44.9
     - -3.42
     - 248.4
   * - ss_cold
     - 0.016
     - 203.3 to 203.8
     - 41.4
     - -3.60
     - 204.7
   * - ss_hot
     - 0.059
     - 197.3 to 197.6
     - 39.3
     - -3.24
     - 198.4
   * - ss_hot_lowrc
     - 0.102
     - 308.1 to 308.2
     - 56.7
     - -4.11
     - 309.8
   * - ff_cold
     - 0.001
     - 319.9 to 321.2
     - 38.4
     - -3.71
     - 322.2

The model compresses about 1.3 dB earlier than the transistors at ss_cold (-3.60 dBm against -2.26 to -2.35 dBm). Its
tanh limit is fitted to the VGA's DC transfer, and the model's OP1dB is its own figure, not held to a row. ``make sweeps`` runs the long records on the model
(two-tone IIP3 and IM3, image rejection over the IF band) at every corner; the results are in the sweeps
note.

Reference design
----------------

The IF stage of "A 15 GHz two-channel SiGe BiCMOS down-converter for digital beam-forming satellite
receivers" (Section II, Design, and Section III, Measurements) has the same architecture in a 0.18 um
SiGe BiCMOS process at 3.3 V, with pMOS VGAs and LO amplifiers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference IF stage
     - This channel (``make signoff``)
   * - Gain
     - 25.5 dB, simulated
     - 30.97 dB at tt, 24.35 dB worst (ss_hot_lowrc), schematic
   * - Noise figure
     - 7.2 dB, simulated
     - 7.97 to 8.28 dB DSB at tt, estimated from ``.noise``
   * - Bandwidth
     - 200 MHz simulated, 170 MHz measured for the whole receiver
     - 235.9 to 263.3 MHz at tt, 184.7 MHz worst (ss_hot)
   * - OP1dB
     - -11 dBm measured, independent of gain
     - -2.23 dBm at ss_cold, highest state
   * - Gain range
     - 0 to 16 dB in 2 bits (47.1 to 31 dB for the receiver)
     - 15.58 to 16.42 dB in 2 bits
   * - Power
     - 70 mA from 3.3 V per channel, with the LO amplifiers and the Ku-band front end
     - 93.6 mW from 1.8 V at tt, LO block included

The paper gives no power for the IF stage alone, so the comparison of power is loose.

Schematics
----------

Each leaf cell is an xschem schematic; ``make schematic-png`` exports these pictures from xschem.

.. image:: schematic_balun.png

.. image:: schematic_mixer.png

.. image:: schematic_lo_quadrature.png

.. image:: schematic_vga.png

.. image:: schematic_bias.png

Layout
------

.. image:: lo_quadrature_layout.png

lo_quadrature is drawn in Magic from ``layout/lo_quadrature.tcl`` (``make layout``), 220.8 um by 126.6 um.
The filter's ten slots place each phase's two units in common centroid, every resistor beside its own
capacitors. The other blocks are not drawn. Their wire loads are estimates in the schematics, and the
bottom plates of the 1.9 pF coupling capacitors, which the kit's MIM model leaves out, are added to them
as 17 fF each.
