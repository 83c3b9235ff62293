Design failures
===============

Each failure met while building the channel, with its cause and the fix. Figures are from schematic runs.

Balun pole pulled down by a wider RF pair
-----------------------------------------
Widening the mixer's RF devices from 48 to 56 um for more gm moved the balun output pole to 3.97 GHz in a
block run at tt. The Miller capacitance of the RF gates sits on the balun outputs. We went back to 48 um.

Bleed device loading the switch node
------------------------------------
With the mixer's pMOS bleed at L = 0.15 um its output conductance (0.66 mS) shunted the switch node and cost
gain. At L = 0.25 um it adds 0.12 mS.

VGA range spread over the corners
---------------------------------
With the state-0 degeneration branch all poly, the gain range ran from 14.45 to 17.62 dB over the locked
corners and reached 17.91 dB at ff_cold with high passives. The state-3 switch's on-resistance moves with
temperature while the poly moves with its own corner. One switch is now held on in the state-0 branch, so
the range follows the state-3 switch, and a VGA run over the corners and crossings gave 15.50 to 16.61 dB.

Bias outputs low at ss_cold
---------------------------
With regular-Vt pMOS mirrors the pMOS diode needed about 1.3 V cold, which left the nMOS mirror's drain at
0.32 V and every output about 5% low at ss_cold. The pMOS devices are now lvt.

LO first inverter starved at ss_cold
------------------------------------
With standard-Vt devices the self-biased first inverter drew 2 uA at ss_cold, in subthreshold. Its devices
and the second stage's are now lvt.

Mixer load capacitor sized for an estimated VGA input
-----------------------------------------------------
The mixer's MIM load was first sized against an estimated VGA input of 0.45 pF. The VGA came out at 0.32 pF in
state 3, which put the bandwidth at about 274 MHz (mean of both sidebands) at tt against 253 MHz. The MIM
was enlarged by the difference.

Channel gain short at ss_hot_lowrc
----------------------------------
The first assembly of the five cells gave 22.9 dB at tt and 15.7 dB at ss_hot_lowrc in ``conversion``,
missing the 18 dB row by 2.3 dB. Three causes added up: the mixer's load carried most of the RF current,
so R_L was held to 400 ohm by headroom; the LO edges from the first-cut drivers were slow enough to cost
0.5 to 1.2 dB; and the 8 um switches had little gm against the RF device's output conductance. We raised
the bleed to 1.1 mA so that R_L could rise to about 685 ohm at the same drop, made the last two inverters
of each LO chain three times wider, and widened the switches to 12 um. ``conversion`` then gave 28.9 dB at
tt and 22.9 dB at ss_hot_lowrc.

Bandwidth read against the lowest tone
--------------------------------------
The first bandwidth measurement took its 0 dB level from the lowest tone (10 or 20 MHz), which already sits
below the response at DC. On a single pole at 125 MHz it read 2% high. It now extrapolates 1/|H|^2 to 0 Hz
from the two lowest tones, which is exact for one pole.

Balun pole pulled down by the mixers' Miller load
-------------------------------------------------
After the bleed was raised, less current flowed in the switches, their gm fell, and the RF pair's gate-drain
capacitance was multiplied by a larger gain to the switch node. With both mixers on its outputs the balun's
pole fell to 3.9 GHz at tt and 3.3 GHz at ss_hot (``input_match``), against 4.5 GHz, and its tilt over
LO +/- 380 MHz reached 0.6 to 0.9 dB, so the two sidebands' corners differed by up to 85 MHz. Without the
mixers the pole was at 11 GHz. Each mixer now has a 4 um x 4 um MIM from each RF gate to the opposite switch
node, a copy of Cgd that cancels the Miller current. The pole is back at 5.3 to 6.8 GHz and the tilt at 0.23
to 0.29 dB over the five corners. A 5 um copy over-neutralized the node and made the tilt negative, so the
copy is kept a little under Cgd.

Phase error under mismatch at the cold low-passive crossing
-----------------------------------------------------------
With the first-cut chains (MN1 W=4, MP1 W=12 L=0.35, MN2 W=2, MP2 W=6 L=0.35) the worst of 20 samples at
2.40 GHz reached 2.67 degrees at ss, 1.62 V, -40 C with low passives, and 1.61 degrees at tt, against a
plan of 2 and 1.5 degrees before layout. One-off runs of the quadrature deck at that crossing, with the
kit's mismatch switched on for one device family at a time (12 samples each), put 0.92 degrees sigma on
the lvt nMOS of the first two stages, 0.23 on their lvt pMOS and under 0.2 on each other family. The
self-bias loop removes the first stage's own trip-point offset but not the difference between the first
stage's output level and the second stage's trip point. Scaling both stages by 2, 4, 6 and 8 in width
gave a worst of 20 samples at 2.40 GHz of 2.82, 2.03, 1.59 and 1.37 degrees; doubling the channel lengths instead slowed the
chain until the nominal error reached 26 degrees, and a larger coupling capacitor made it worse. The first
two stages are now six times wider, and the filter's stage-2 resistors and all of its capacitors are split
into matched units for the common-centroid layout. ``quadrature`` with 20 samples then gave 0.50 degrees
worst at tt and 1.31 degrees at the crossing, the LO block's current rose from 4.4 to 11.9 mA at tt and
the channel's power from 75.0 to 88.6 mW (``conversion`` at tt).

I/Q gain balance set by the mixer's bias replica
------------------------------------------------
The first 20-sample ``conversion`` run at tt met the image rejection row by 0.7 dB: its worst sample read
20.7 dB, with the Q path 1.55 dB below I and 2.7 degrees behind it at baseband. Reruns of that sample with
the mismatch of one block, then one group of mixer devices, switched off pinned it on the mixer's bias
replica (Mref, W=2.7). The switch current is the RF pair's current less the bleed, 0.59 of 1.7 mA, so a
small error in the replica's current moves the switch current, the load drop and the conversion gain three
times as much. Enlarging only the bleed reference (Mpull, Mpdiode) left 1.41 dB; the replica four times
wider at four times the current gave 0.80 dB, and both together 0.68 dB. The replica and the bleed
reference are now four times wider, and the bias block sends 0.4 mA to each mixer. The 20-sample run then
gave 27.1 dB worst, with the gain unchanged at 31.15 dB and the power at 90.6 mW at tt.

Extracted LO block too slow for CI
----------------------------------
The first drawing of the LO chains used many narrow fingers (222 MOS in the extraction, each gate finger
contacted at one end). With that extraction in every channel bench, the full ``signoff run`` of both
configurations took 68 minutes on 8 cores, against a budget of 30: ngspice's step count in the transients
rose about six times, held down by the many small gate and wire capacitances at the fast chain nodes.
Two changes brought it back. The chains were redrawn with fewer, wider fingers (102 extracted MOS, every
gate finger contacted at both ends so that the gate resistance did not rise), and the transient benches
cap the step at 10 ps and settle for 30 to 40 ns instead of 40 to 60 ns. One-off runs against the longer
settling, recorded in the deck headers, moved the quadrature phase by at most 0.014 degrees and the
conversion gain by 0.01 dB and its image rejection by 0.1 dB; the compression point at ss_cold read -2.23
and -2.12 dBm in the full run before and -2.21 and -2.16 dBm after, with the chains redrawn in between.
The phase error of the extracted block alone is 1.095 degrees worst (``lo_quadrature``, ss_hot, 2.50 GHz)
against 1.105 with the first drawing (full run before the change) and 0.762 on the schematic, within the
3-degree row. ``.ci/run`` on a clean clone then took 953 s on 8 cores:
862 s in the channel configuration's benches, 48 s in its fault run, about 50 s in the lo_quadrature
configuration (DRC, LVS, extraction, its bench and its fault), and the rest in set-up, netlists, the layout
and the measurement tests.

Wire resistance of the drawn LO block not extracted
---------------------------------------------------
The second release judged the drawn lo_quadrature with a capacitance-only extraction, which held its
phase error at 1.095 degrees worst. Read again with wire resistance (``parasitics = "rc"``), the same
drawing gave 4.5 to 9.6 degrees over the five corners, about 6 at tt, against the 3-degree row (review
of the second release, R20). The cause was the floor plan: each phase's resistors lay in one row and
its capacitors in another, joined by long 0.5 um metal2 lines, so every polyphase node carried tens of
ohms that differed from phase to phase, and the chains' supply rails ran the length of the block on
metal1 alone. The filter was redrawn so that each of the ten slots holds its own stage-1 resistor beside
its stage-1 capacitors and its stage-2 resistor string beside its stage-2 capacitors; the stage outputs
run on 3 um metal2 between 0.5 um VSS shields with via arrays at every change of layer, and the chains
sit centred over the filter. Metal3 straps 2.4 um wide now run over the chains' VDD and VSS rails, tied
down at every source column and at the test inverter. ``signoff/lo_quadrature.toml`` extracts with
wire resistance from this release on. Its run gives 0.153 to 1.123 degrees (tt, 2.50 GHz to ss_hot,
2.50 GHz) and the block grows from 21,937 to 27,966 um\ :sup:`2`. The channel configuration still
simulates the capacitance-only extraction, which keeps its benches within the CI time; see the drawn
LO block note.

Calibration comparator offset with the planned matching
-------------------------------------------------------
The first comparator was a StrongARM latch with a 20 um x 1 um input pair behind the RC low-pass, sized
from a pair mismatch of 3.4 mV um. It gave 1.55 mV of offset sigma over 20 samples at tt against 0.5 mV.
A pair of two diode-connected nfet_01v8 at 5 uA reads 1.41 mV sigma at 20 um x 1 um and 0.23 mV at
160 um x 2 um in this kit, about 4 to 6 mV um, and the latch's own devices added about as much again.
A preamplifier now sits between the low-pass and the latch: a cascoded 90 um x 2 um pair with 50 kohm poly
loads and a gain near 11, which divides the latch's share. Its gate, about 1 pF, is the low-pass
capacitor, so the pole fell to 12 to 16 MHz to keep the added load under 10 fF, and the calibration strobe
must stay low for 70 ns so that a 32 mV step settles to 0.5 mV. The offset is 0.39 mV sigma (``offset_dac``
with 20 samples at tt).

Slow-edge sequencer bench stepping wrongly with a long time step
----------------------------------------------------------------
The first ``sequencer_pins`` bench, with a 20 ns maximum step, read codes 1, 1, 2, 3 at tt in one run and
0, 1, 0, 1 in another, and passed with a 2 ns step in eleven minutes, by luck: a 2 ns run without the loads
lost a trim bit. The Schmitt trigger snaps in under a nanosecond halfway up its 1 us ramp.
The truncation check missed the start of the snap, so one step took in the whole edge of the clock tree
and every latch at once, and a latch could settle either way. The bench now uses Gear integration with
trtol=1, and a behavioural source per trigger copies the trigger's distance from its rail onto a 1 nF
capacitor, whose charge makes the check shorten the step before the snap. The VGA and offset cells on the
logic's outputs became their input capacitance (the charge one input draws over a full swing, the largest
over the corners), and the comparator decisions became sources that swap during every strobe. The bench
reads 1, 2, 3, 0 at every corner in 73 to 123 s a corner, with the same results and edge times within 1 ps
at a 37 ns and a 230 ns maximum step.

Offset trim reach at ss_hot_lowrc
---------------------------------
The 7-bit trim first took its unit current from the 10 uA reference mirrored from IBIAS. Its output step
per code follows the mixer load resistance and the VGA gain, and spread 1.68 times over the corners (0.54
mV at ss_hot_lowrc to 0.91 mV at ss_cold, ``offset_trim``). A 1.0 mV step and a 40 mV reach allow 1.59
times, so the reach was 34.3 mV at ss_hot_lowrc while the step was 0.94 mV at ss_cold.

The sinks now mirror a beta multiplier of their own, whose current is n*UT*ln(8) over a string of 13
copies of the mixer load resistor. The current follows the load poly, and its rise with temperature makes
up for the VGA's gain falling when hot. The reach spreads 1.16 times and is 47.4 mV or more at every
corner, with the largest step 0.86 mV at ss_hot (``signoff sim`` of ``offset_trim``, schematic). A first
start-up device, one nMOS from the mirror to the core, let the core die in a slow supply ramp at ss_cold;
the start-up senses the core current with a copy of its pMOS instead. Note that ``.op`` found the running
state even with no start-up device, so only a ramp from zero shows that the reference starts.

Calibration bench far slower than planned
-----------------------------------------
The plan gave the whole-channel calibration about 400 ns and a minute or two of CPU a run. One run with
the LO running and the logic at transistor level, 760 ns long, took 27 minutes of one core at tt with KLU.
For the first 40 ns of the test-mode bench's RF half the top level took 67.9 s (45.6 s with bypass) and
7.7 s with the logic's outputs held by sources: the logic's cell transistors take about 89% of every time
point, although they are idle. Bypass does not help enough and is not safe: it moved the test-mode step error
from 0.07 to 0.38 dB. trtol=20 with a 40 ps step moved the RF calibration's offsets by 0.15 mV or less and took
tt from 27 to 12 minutes, but ff_cold, which needs about 10 ps a time point for the fastest LO edges and
takes 48 minutes with the default settings, ran slower still with them, so the bench kept the defaults
(trtol=12 came later; see CI past its two hours).
The RF calibration at ff_cold is therefore the longest run of CI. The RF benches run the analog channel with its codes held by sources, the test-mode bench runs
its RF half on the channel and only its test-mode half on the top level, the test-mode calibration has a
bench of its own at tt, and the calibration's 20 mismatch samples ran outside CI until the logic was made
smaller (see CI past its two hours).

Comparator decision undefined at power-up
-----------------------------------------
The comparator's decision latch is a cross-coupled NOR pair with no reset. It holds between strobes, as
the search needs, but the operating point put q and qb near 0.9 V at tt with equal inputs, so COMP stood
at mid-rail into the logic's input until the first strobe: a crossover current in the cell, and an unknown
in every run that starts from the operating point. A 2 um pMOS on qb now takes RESET_N, so RESET_N low
clears COMP to 0 from power-up and from a set decision (``comparator_clear``, microvolts at tt in
``signoff sim`` of ``offset_dac``, schematic). It is off while RESET_N is high and changes neither the
decision time (2.86 ns) nor the offset at tt.

Self-mixing beyond the trim's reach
-----------------------------------
The issue asked for one run with a -40 dBm tone at the LO frequency on RF_IN, standing in for what the
board reflects. It put -77.5 mV (I) and -70.1 mV (Q) at the outputs in state 3 at tt, beyond the trim's
52.5 mV reach there: both codes ran to 0 and 26.4 / 18.9 mV were left (``make review-self-mixing``,
``signoff sim`` on commit 4450a86). The cause is the channel's gain: state 3 turns the leaked LO's
self-mixing product into tens of millivolts, and the trim was sized for the +/-10 mV of mismatch that the
plan names. No circuit fix is in this release; the datasheet states the leak that the trim can take (about
-46 dBm, scaled from this run), and a wider range, a coarse step for the largest offsets, or less gain ahead
of the trim would be the fix.

CI past its two hours
---------------------
CI is stopped after 7200 s. ``.ci/run`` on commit 8047eb5 took 2 h 45 min on 8 cores, which share 8 MB of
last-level cache: with the two configurations side by side, 16 ngspice runs stood at once and each took
about twice its time alone. The channel's spec stage took 2 h 16 min and its faults 26 min after it. Where
the time went, from the run folders' times: the RF-mode calibration at the five corners (ss_cold 74
minutes, tt and ff_cold past their 90-minute time-out), started 46 minutes in, behind the locked rows and
the logic-pin rows; the test-mode bench's 20 mismatch samples, 8 to 18 minutes each, half of it in the
test-mode half on the whole top level; lo_quadrature's 15 extracted runs, 13 to 14 minutes each; and the
model-bandwidth fault, whose five model fits signoff runs one after another on one core.

Fixes, each measured here:

- lo_quadrature's extracted bench solves with KLU: 263 s against 69 s at tt and 2.45 GHz, with the same
  time points and the same phase error (0.1662 degrees).
- The calibration deck runs at 10 ns strobe high time (the logic is timed for it and the comparator
  decides within 5 ns at every corner), reads each offset over 10 ns and gives each gain state 5 ns to
  settle: 625 ns in place of 760. In the CI run of 8047eb5 at ss_cold, the halves of each 20 ns read agreed
  within 3 uV and every state had settled 4 ns after its gain edge. It also solves with trtol=12 (the
  bench's comment gives the runs): at tt 30 minutes against 40 with every offset within 0.05 mV; at
  ff_cold 42 minutes against 58, with the offsets apart by up to 0.30 mV (residual 0.15 mV against 0.45),
  the same codes at both. That shift is the solver's error at the fastest LO edges, a tenth of the 3 mV
  row; it is the price of fitting the longest run into CI.
- The test-mode samples run their test-mode half on the analog channel with the gain code from sources:
  28 s against 175 s at tt. A sample's draw moves the analog chains; the logic's count and wrap are judged
  at the five corners on the whole top level, as before.
- The model's bandwidth has a row at typical alone, which the mixer-load fault names: one fit in place of
  five.
- The calibration and test-mode sample rows come first among the channel's own rows, so they start as
  soon as the locked rows have started.

Later, on commit b1b4b6d: the routed logic was larger than its job. The stock flow buffered every port (24
clkdlybuf4s15_1, 192 transistors), built the strobe's tree for 23 flip-flops from clkbuf_16 cells with two
bufinv_16 dummy loads, and mapped for speed with 3.6 ns of setup slack to spare. Without port buffers, with
clkbuf_4 cells and no dummy loads, and mapped for area, it routes as 110 cells and 1128 transistors in place
of 121 and 1632, with 4.705 ns of setup slack and 0.065 ns of hold slack at the slow and fast corners and no
violation (flow script). Side by side under equal load, the first 30 ns of the RF calibration at tt took
58.9 s against 77.5 s. At tt the logic benches read as before: the test-mode calibration -0.35 to 0.33 mV
with codes 63 / 63, the test-mode step error 0.06063 dB and the wrap error 0.01352 dB, and
``sequencer_pins`` codes 1, 2, 3, 0 at the five corners (``signoff sim``). The calibration's 20 mismatch
samples then took 11 to 13 minutes each, seven at a time, so from 44d99f7 their row runs in CI. In the CI
run of 44d99f7 the calibration took 13 to 14 minutes a corner and 22 at ff_cold, against 31 to 36 and 50 in
the run of a4b01d6, and CI took 1 h 1 min with the samples in it. That is still twice the plan's 30 minutes:
the calibration's 25 runs alone took 328 minutes of one core (41 minutes of the 8 cores), because every one
of them runs the logic at transistor level through about 600 ns of LO time points.

Tried and left: a 10 or 15 ps step and trtol=20 made ff_cold slower; itl4=40, abstol=1e-9, vntol=1e-5
changed neither time points nor iterations; method=gear took 60% more time points at tt; KLU on the
conversion deck saved 8%. The strobe's 70 ns low time stays: at ss_hot a 32 mV step leaves 0.27 mV at the
comparator after 70 ns, and 60 ns would leave about 0.6 mV against the 0.5 mV row (scaled with the 12.3 MHz
pole there, not run).

Mismatch samples of the calibration unread
------------------------------------------
The first run of the calibration's 20 mismatch samples (``make review-calibration-mismatch`` on commit
48aee35) gave no figure. A sample's deck stops at the end of its last read, 570 ns + 10 ns, a sum that is a
little above 580 ns in floating point, and the measurement refused to read the codes there because the
record ends at 580 ns. The nominal run goes on to the other gain states and never met it. The codes are now
read at the record's end when the time asked for lies within 1 fs of it; the tests hold a record that ends
at such a sum and one that ends 1 ns short, which must fail.
