Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan
and worked each case by hand. A second reading of the plan against the requirements added R10. Each finding
below was fixed in the plan, and the last column names the run that now covers it, with what that run gave.
Figures in this table and the next come from the full run of the second release, ``make signoff``: ``signoff run`` on
``signoff/downconverter.toml`` at the five locked corners, with the balun, mixers, VGAs and bias as
schematics and lo_quadrature as its extracted layout, and on ``signoff/lo_quadrature.toml``. Figures
that come from another run name it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The gain budget ignored the balun's output pole at the IF. With both mixers' RF gates on a 250 ohm
       load the pole sat near 2.4 to 2.8 GHz and ss_hot fell to about 17 dB against 18 dB.
     - high
     - Balun load near 150 ohm, pole budgeted at 4.5 GHz or above, gain taken at 2.47 GHz and VGA state 3
       raised to +3 dB.
     - ``input_match`` prints the balun's gain, pole and tilt, loaded by both mixers, at every corner: 14.9 dB
       and 5.9 GHz at tt, 15.6 dB and 5.2 GHz at ss_hot. ``conversion`` gives 24.55 dB at ss_hot_lowrc. The pole
       needed neutralization of the mixers' Miller load (see the design failure notes).
   * - R2
     - 370 ohm with 1.5 pF is 287 MHz, not 250, and with the kit's spread ff_cold reaches 386 to 392 MHz.
     - high
     - The RC product on each mixer output, 0.63 ns counting all capacitance, is the controlling number.
     - ``gain_steps`` prints the mixer output's RC product: 0.637 ns at tt, 0.49 ns (ff_cold) to 0.80 ns
       (ss_hot). ``bandwidth`` at every corner in the full run: 187.6 MHz (ss_hot) to 343.8 MHz
       (ss_hot_lowrc).
   * - R3
     - The balun pole tilts the converted response, so the two sidebands have different corners and a
       one-sided sweep can miss either limit.
     - high
     - Tilt held within 0.3 dB over LO +/- 380 MHz, and bandwidth printed and judged for each sideband.
     - ``bandwidth`` prints both sidebands: 240.6 and 262.5 MHz at tt. ``input_match`` puts the balun tilt
       at 0.23 to 0.30 dB over the five corners.
   * - R4
     - Slow transistors with low passives at 85 C and 1.62 V lose about 5 dB, and no locked corner had it.
     - high
     - Corner ss_hot_lowrc added, typical gain budgeted at 26 dB or more.
     - ``conversion`` in the full run: 31.17 dB at tt, 24.55 dB at ss_hot_lowrc.
   * - R5
     - The headroom at ss_cold used nominal resistors, leaving the VGA sinks at their saturation edge.
     - medium
     - Headroom redone with high resistors, sinks sized for 0.15 V, IBIAS shunt 1 Mohm.
     - ``compression`` at ss_cold: -2.21 dBm (I) and -2.16 dBm (Q), with the VGA compressing first. In the
       first release the operating point of the ``gain_steps`` circuit at ss_cold put the mixer output at
       1.14 V and the VGA sources at 0.30 V.
   * - R6
     - Transients started with the LO stopped, so a kick through the RF gates decayed over the window and
       read the gain up to 0.56 dB high.
     - medium
     - Every RF-mode transient solves its operating point with TEST at 1 and releases it at t = 0, and each
       bench states its settling time and is run once with the window doubled.
     - Doubled-window runs at tt on the first release: ``conversion`` gain 30.54 to 30.55 dB, ``bandwidth`` 237.2/263.0 to
       239.7/265.3 MHz, ``test_mode`` 0.084 to 0.096 dB, ``quadrature`` 0.4464 to 0.4464 degrees at 2.45 GHz;
       at ss_cold ``compression`` -2.144/-2.149 to -2.136/-2.151 dBm. In this release the transients settle
       for 30 to 40 ns with a 10 ps step cap (design failure notes), each change checked against the longer
       run.
   * - R7
     - With the polyphase Q inputs tied only to each other, the Q half had no DC path.
     - low
     - The Q inputs of the first stage are tied to VSS inside lo_quadrature.
     - ``quadrature`` solves an operating point before its transient. At tt on the first release the held
       gates sat at 1.447 V and 0.087 V and the Q inputs at 0 V.
   * - R8
     - A level crossing could pass a chain whose hold never lets go.
     - low
     - settle_ns counts only once every gate's per-cycle maximum and minimum stay beyond 0.9 and 0.1 VDD for
       50 cycles, and prints nothing otherwise.
     - ``make review-stuck-hold`` runs ``startup`` at tt on a copy with the I+ hold stuck on, and no
       settle_ns is printed. A one-off run of the same copy at all five locked corners printed none either.
   * - R9
     - The plan claimed the mixer sees less relative swing than the VGA at compression.
     - low
     - Claim removed. ``compression`` reports the stage that compresses first.
     - ``compression`` at ss_cold: at the first level past the 1 dB point the VGA has lost 2.02 dB, the mixer
       0.12 dB and the balun 0.04 dB of gain (a small rise).
   * - R10
     - The phase rows sit in a configuration of kind models, which simulates the schematic. A layout that
       adds 1.5 degrees through unequal wiring to a 2 degree schematic would still print 2 degrees.
     - medium
     - The drawn lo_quadrature gets its own configuration of kind analog, whose quadrature bench runs on the
       extracted netlist at every corner, LO frequency and mismatch sample against the same 3 degree limits.
     - ``signoff run signoff/lo_quadrature.toml``: DRC (KLayout and Magic) and LVS clean, and the phase error
       of the extracted block alone is at most 1.095 degrees (ss_hot, 2.50 GHz) over the five corners and three LO
       frequencies, against 0.762 degrees on its schematic (``signoff sim signoff/lo_quadrature.toml
       quadrature --schematic``); ``doc/lo_quadrature.rst`` gives each corner. The channel configuration simulates the same
       extraction in every bench.

Review of the first release
---------------------------

The first release was then read as netlists and waveforms, its figures were measured again from the raw
simulation output, and its blocks were run at cases that no configuration holds. Every locked row held in
those runs. The findings below were fixed in this release; the figures are from the full run described
above, with lo_quadrature extracted, except where a schematic run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - Image rejection was computed from one tone at LO + 20 MHz, which adds the baseband I/Q skew to the LO
       error where a real image subtracts it. With +8 degrees of LO error and -8 degrees of skew it printed
       its 99 dB cap against a true 17 dB.
     - medium
     - ``conversion`` runs the tone at LO + 20 MHz and at LO - 20 MHz, and takes the wanted sideband's output
       over the image's output in the same sideband, worse of both sidebands.
     - ``tests/test_conversion.py`` reads the +8/-8 degree case as 17.2 dB. At tt the first release printed
       51.2 dB; the new measurement gave 46.0 dB on the same circuit and 45.5 dB on this release. The
       20-sample run at tt (locked row) gives 26.73 dB worst and 36.2 dB mean; it first gave 20.7 dB, which led to the
       mixer replica change in the design failure notes.
   * - R12
     - The noise bench held the LO static and read at 20 MHz, so it measured the balun's bias filter and gate
       resistors and its flicker noise, which the switching mixer rejects, and printed 22.5 dB.
     - medium
     - ``noise`` reads the balun at the LO with both mixers loading it, the mixer's RF side on its switch
       sources at the LO, and the switches, loads, VGA and LO drivers at 20 MHz on the I output, refers them
       through the RF-mode conversion gain from a transient in the same deck, and combines the stages by
       Friis with both sidebands counted. The range runs from the LO fundamental alone to the odd harmonics
       of a square-wave LO. The mixer's RF side is read at the LO rather than at baseband, as the plan had it,
       because at baseband its gate-bias resistors and flicker noise dominate and neither reaches the output
       once the LO switches.
     - ``noise`` at tt: 8.03 to 8.35 dB DSB, 11.36 dB SSB, balun alone 7.07 dB. The largest
       contributors are the balun's CG current sink (32%), its CS device (29%) and the I mixer's RF device
       (8%). ``make review-noise-injection`` puts a 20 MHz tone into the balun's bias filter: the switching
       LO rejects it by 107 dB against the static LO, a figure set by the simulator's tolerance rather than
       by the circuit (74 to 77 dB at the default reltol).
   * - R13
     - The test-mode row judged only the steps, which a linear path repeats whatever its gain. A weak hold that
       cut the test-mode gain by 20 dB would still pass.
     - medium
     - ``test_mode`` also prints the state-3 test-mode gain less the RF-mode gain over the tone at RF_IN
       (project row test_mode_gain, 0 to 4 dB) and the held switch gates' reach toward their rails (project
       row test_mode_hold, at least 90% of VDD).
     - ``test_mode`` at the locked corners: gain offset 1.14 dB (ff_cold) to 2.60 dB (ss_hot), every gate held at
       100%. ``make
       review-weak-hold`` runs a copy whose I- pull-down is a minimum pMOS: LOI_N stays at 1.35 V, the gain
       offset still reads 1.89 dB and passes, and test_mode_hold reads 24.9% and fails. The gate is nearly
       all or nothing (0.642 to 0.646 V of hold drive moves LOI_N from 1.74 to 0.09 V), so the gain row
       alone cannot see a hold that is merely weak. Listed miss: on commit 4119811 the same copy (its patch
       redrawn for the wired schematic, the device and its nets unchanged) reads test_mode_hold 100% at tt
       and the target exits 0, so the weak pMOS now holds LOI_N. A likely cause, not checked: the weak zero sits within millivolts
       of the chain's threshold (above), so a small change in the chains since that run decides it. The
       case stays in.
   * - R14
     - In test mode the RF pair's current less the bleed is not chopped, so its mismatch reaches the
       DC-coupled VGA (27 mV sigma, 76 mV worst at the output in twenty samples).
     - medium
     - Project row test_mode_steps_mismatch (20 samples at tt, 0.5 dB), and the output offsets of I and Q in
       RF mode and test mode printed for each sample, without a limit.
     - ``test_mode`` with 20 samples at tt: step error 0.073 dB worst. Output offsets over the
       samples: I -8.5 to +6.4 mV and Q -10.4 to +9.3 mV in RF mode, I -40.8 to +73.2 mV and Q -38.8 to
       +55.7 mV in test mode.
   * - R15
     - The phase error under mismatch reached 2.67 degrees (worst of 20, 2.40 GHz) at ss, 1.62 V, -40 C with
       low passives, and 1.61 degrees at tt, before any layout wiring.
     - medium
     - The first two inverters of each chain are six times wider, and the filter's R and C are matched
       units. See the design failure notes.
     - ``quadrature`` with 20 samples on the schematic, with the chains' final finger counts: 0.46 degrees
       worst at tt and 1.24 degrees at the crossing. With the extracted lo_quadrature: 0.97 degrees worst
       at tt (locked row, full run, 2.40 GHz) and 1.58 degrees at the crossing (``make crossings``).
   * - R16
     - Gain was referred to half the source EMF, not to the amplitude measured at RF_IN. At tt it read 0.6 dB
       low.
     - low
     - ``conversion`` divides by the tone fitted at RF_IN in each run.
     - ``tests/test_conversion.py``: a pin at 0.75 of the EMF reads 3.52 dB below the figure over half the
       EMF. At tt on the first-release circuit the gain moved from 30.54 to 31.19 dB.
   * - R17
     - The mixer tail nodes and the polyphase internal nodes carried no wire estimate.
     - low
     - 8 fF on each mixer tail node. The polyphase nodes carry the extracted capacitance of the drawn block.
     - ``input_match`` at the five corners after the change: balun pole 5.19 to 6.73 GHz and tilt 0.23 to 0.30 dB,
       and the bandwidth of each sideband, which the tilt threatens, is judged directly. Magic's extraction
       adds 92 to 95 fF on each stage-1 output, 76 to 78 fF on each stage-2 output, 43 fF on each
       coupling-capacitor node and 10.6 fF on each switch-gate output. About a quarter of the filter-node
       figures is metal4 over metal3 inside the MIM capacitors, which Magic counts beside the device model and
       which is probably not physical. The second release concluded that the extracted phase error erred on
       the high side; that was wrong (R22).
   * - R18
     - The quadrature bench biased the mixers' RF inputs at 0.9 V instead of the balun's level, left out the
       top-level LO wires, and printed no duty cycle.
     - low
     - RF inputs at VDD - 0.38 V through 150 ohm, 10 fF on each LO rail, and each gate's duty cycle against
       half the supply printed (not judged).
     - ``quadrature`` at tt, 2.45 GHz, first-release chains: 0.4463 degrees (0.4464 before) and duty cycles
       of 49.9%. With this release's chains and the extracted block the duty cycles read 52.1 to 52.2% at tt
       and 51.0 to 51.1% at ss_hot (full run, 2.45 GHz).
   * - R19
     - RF_IN needs a DC block on the board: a grounded source moves the CG current from 2.3 to 6.1 mA.
     - low
     - Stated in the port table of the README, and to go into the datasheet.
     - README port table.

Review of the second release
----------------------------

The drawn lo_quadrature, its extraction, and the mismatch and crossing results of the second release
were then read by a reviewer who had no part in them and was given only the specification, the plan and
those results. The reviewer re-extracted the block with wire resistance and ran the block's own bench on
it. Each finding below was fixed in this release. Figures for the second-release drawing come from a
copy of that release with ``parasitics = "rc"`` set in ``signoff/lo_quadrature.toml`` (``signoff sim
signoff/lo_quadrature.toml quadrature --corner tt,ss_hot``); figures for this release come from
``signoff run signoff/lo_quadrature.toml``, which now extracts with wire resistance, and from ``make
review-rail-droop``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R20
     - The block was judged on a capacitance-only extraction, which hides the wire resistance. Extracted
       with it, the second-release drawing gives 5.81 to 6.06 degrees at tt and 4.53 to 4.55 degrees at
       ss_hot over 2.40 to 2.50 GHz, against the 3-degree row; the reviewer's run put all five corners
       between 4.5 and 9.6 degrees.
     - high
     - Filter redrawn so that each slot holds its resistors beside their capacitors, signal lines 3 um
       with via arrays, and the block configuration extracts with wire resistance (design failure note
       "Wire resistance of the drawn LO block not extracted").
     - ``signoff run signoff/lo_quadrature.toml``: 0.153 degrees (tt, 2.50 GHz) to 1.123 degrees
       (ss_hot, 2.50 GHz), 0.166 at tt and 2.45 GHz; every corner in ``doc/lo_quadrature.rst``.
   * - R21
     - The chains' supply rails were metal1 alone along the whole block. The reviewer read 113 to 150 mV
       of droop at the chains and 37 mV between chains, enough to shift one chain's delay against
       another's.
     - medium
     - Metal3 straps 2.4 um wide over both rails, tied down by a via2 at every source column and at the
       test inverter.
     - ``make review-rail-droop`` prints, for each output inverter, the most that its pMOS sources fall
       below the VDD pin plus the most that its nMOS sources rise above ground. Second-release drawing:
       209.8 to 248.3 mV at tt (38.5 mV between outputs), 151.2 to 179.0 mV at ss_hot (27.9 mV). This
       release: 196.0 to 200.3 mV at tt (4.3 mV), 140.1 to 142.9 mV at ss_hot (2.8 mV). The peaks are
       local to the switching inverters; what the straps remove is the difference between chains.
   * - R22
     - ``doc/lo_quadrature.rst`` said that the extracted phase error errs on the high side because Magic
       counts metal4 over metal3 inside the MIM capacitors. With wire resistance the error rose six times,
       so the capacitance-only figure erred low, not high.
     - low
     - The claim is withdrawn; the note now gives the extracted figures with wire resistance beside the
       schematic ones, and says which configuration simulates which extraction.
     - ``doc/lo_quadrature.rst``, from the runs named there.
   * - R23
     - The LO block draws 13.4 to 13.6 mA where the plan budgeted 12 mA.
     - low
     - No change: the power row holds with the larger current, and the plan's figure was an estimate
       before the chains were widened for mismatch (R15).
     - ``conversion`` at tt in the third release's ``make signoff``: 93.6 mW against the specification's
       110 mW.

The third release also adds the bottom plates of the 1.9 pF RF coupling capacitors (17 fF each, metal3
over substrate) to the wire loads of the balun and the mixers, which the kit's MIM model leaves out. In
the third release's ``make signoff`` that moved the balun pole to 4.58 GHz (ss_hot) to 5.85 GHz
(ff_cold) and its tilt to 0.35 to 0.51 dB, past the 0.3 dB of R3. The bandwidth of each sideband, which
the tilt threatens, is judged directly and holds at 184.7 MHz worst (ss_hot) against 170 MHz, and the
gain at tt fell from 31.18 to 30.97 dB (``make signoff`` before and after the change).

Review of the second and third releases and of the fourth release's plan
-------------------------------------------------------------------------

The second and third releases were read as netlists, layout and waveforms and run at cases that no
configuration holds (R24 to R37), and the plan's new parts for the fourth release were read by one
reviewer who had no part in them (R38 to R42). The fourth release takes the findings below; the others
stay open for the next releases. Figures named ``signoff sim`` come from single-bench
runs of this release's schematics during the work; the rows named come from this release's
``make signoff``, whose results table is in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R24
     - A tester strobe with 500 ns edges through 500 ohm stepped the count on a falling edge: the mapped
       sequencer at transistor level read codes 1, 2, 1, 2 in place of 1, 2, 3, 0.
     - high
     - ``pin_schmitt`` (hysteresis 30.9% of VDD or more over the corners and crossings) on STROBE, RESET_N,
       TEST and CAL; the flow's constraints give every input the tester's transition.
     - rows ``schmitt_hysteresis``, ``schmitt_edge`` and ``sequencer_slow_strobe`` (1 us edges, four
       strobes read 1, 2, 3, 0) at every corner, ``sequencer_test_toggle`` at tt; the slowest edge is in
       the datasheet.
   * - R26
     - The gain-range row was judged with ideal current sources for the bias block and a 150 ohm source
       for the balun.
     - high
     - ``gain_steps`` now runs the analog channel with its bias block, balun and LO drivers as
       transistors, AC from RF_IN at 20 MHz, the codes through 500 ohm.
     - rows ``gain_range`` and ``gain_monotonic`` at every corner (16.07 dB and 5.10 dB at tt in
       ``signoff sim``).
   * - R30
     - The simulated sequencer was the Yosys mapping, not the routed netlist that the flow times.
     - medium
     - The flow's final netlist is written as SPICE on the kit's cells with ``write_spice``, checked
       instance by instance against the kit's pin order, and simulated by every bench that has the logic;
       the Icarus benches run on the RTL and on that netlist.
     - ``sequencer``, ``sequencer_pins``, ``offset_calibration``, ``offset_calibration_test`` and the
       test-mode deck of ``test_mode``.
   * - R32
     - State 3 read near compression in test mode at ff, 1.98 V, -40 C, high passives.
     - medium
     - Tester tone set to -52 dBm. At that crossing the state-3 gain at -50 dBm is within 0.041 dB of
       its gain at -60 dBm, and within 0.010 dB at -55 dBm (``signoff sim`` of ``test_mode`` at
       ff_cold_highrc, swept over the tone level).
     - ``test_mode`` at that crossing with 4 samples (``signoff sim`` of ``benches/crossings.toml`` on
       commit 4119811, as ``make crossings`` runs it, schematic): every test-mode row met, step error
       0.177 dB nominal and 0.121 to 0.207 dB over the samples against 0.5 dB, holds at 100%.
   * - R36
     - The bandwidth was referred to the source EMF.
     - low
     - Each tone's output is referred to its amplitude fitted at RF_IN.
     - ``bandwidth`` at every corner, and its measurement test.
   * - R38
     - A comparator matched to 0.5 mV cannot settle behind a load-hiding resistor within a short strobe.
     - high
     - RC low-pass ahead of a preamplifier and a StrongARM latch, compare on the rising edge, register
       on the falling edge. The kit's pair mismatch is worse than the plan assumed (see the design
       failures), so the preamplifier's gate is about 1 pF, the pole 12 to 16 MHz and the strobe's low
       time at least 70 ns (period 80 ns, with the strobe high for 10 ns).
     - rows ``comparator_load``, ``comparator_pole``, ``comparator_settling``, ``comparator_decision``
       at every corner; ``offset_residual`` at every corner.
   * - R39
     - The residual budget did not close.
     - high
     - The code's middle sits half a step off mid-scale, the step is at most 1.0 mV (0.86 mV at ss_hot),
       the comparator's offset is 0.39 mV sigma over 20 samples, and its noise referred to its input
       (88 to 135 uV rms) is printed.
     - rows ``trim_step``, ``comparator_offset``, and ``offset_residual_mismatch`` over 20 samples at tt,
       in CI from commit 44d99f7 (worst 1.90 mV in that CI run, as in ``make review-calibration-mismatch``
       on b1b4b6d).
   * - R40
     - A 6-bit trim could not give the range and step together at every corner.
     - medium
     - 7-bit signed trim at the VGA input. With a reference mirrored from IBIAS its step spread 1.68
       times over the corners and its reach at ss_hot_lowrc was 34.3 mV. The sinks now mirror a beta
       multiplier whose current is n*UT*ln(8) over copies of the mixer load resistor, which tracks the
       load poly and the VGA's gain over temperature: reach 47.4 mV or more, step 0.86 mV or less
       (``signoff sim`` of ``offset_trim``).
     - rows ``trim_range`` and ``trim_step`` at every corner.
   * - R41
     - Nothing on the production tester exercised the calibration.
     - medium
     - With TEST at 1, CAL runs the calibration against the test-mode offset; the bench reads the output
       DC before and after.
     - row ``offset_residual_test_mode`` at tt on its own bench, ``offset_calibration_test``, and the
       planted fault with the comparator's low-pass wired to the opposite outputs, which that row
       catches.
   * - R42
     - The calibration bench would add about 25 whole-channel runs with the LO running.
     - medium
     - The plan's 30 CPU-minutes was about ten times short: the routed logic's cell transistors take
       about 89% of every time point even while idle (7.7 s without them against 67.9 s with them for the
       first 40 ns of the test-mode bench's RF half, and bypass, which would skip them, cut that only to
       45.6 s and moved the bench's step error from 0.07 to 0.38 dB). The RF benches run the analog channel with its codes held by
       sources, since the logic holds them still. ``test_mode`` runs its RF half on the analog channel and
       its test-mode half on the whole top level, under one header, so that a mismatch sample draws the
       same channel in both (the two decks gave equal operating-point offsets to every digit, and the
       RF half moved the step error by 0.012 dB and the offsets by 0.06 mV at tt against the whole top
       level). The test-mode calibration has its own bench at tt. In the CI run of 8047eb5 the RF
       calibration passed its 90-minute time-out at tt and ff_cold and CI took 2 h 45 min against its
       two hours; the deck now runs 625 ns (10 ns strobe high time, 10 ns reads) with trtol=12, the
       test-mode samples run their test-mode half on the channel, and lo_quadrature's extracted bench
       solves with KLU (design failures: CI past its two hours). From commit b1b4b6d the routed logic
       is 1128 transistors in place of 1632 (no port buffers, a clkbuf_4 clock tree, area mapping), a
       mismatch sample of the RF calibration took 11 to 13 minutes with seven at once, and from commit
       44d99f7 the 20 samples run in CI.
     - CI wall time, recorded in the README.
   * - R43
     - The datasheet reset the test-mode gain count after setting it and gave the test-mode residual
       without saying R14's offsets can exceed the trim's reach.
     - low
     - Steps reordered, reach stated.
     - ``offset_calibration_test`` order: 0.33 mV at tt, CI run of 44d99f7.
