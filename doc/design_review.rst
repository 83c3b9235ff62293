Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan
and worked each case by hand. A second reading of the plan against the requirements added R10. Each finding
below was fixed in the plan, and the last column names the run that now covers it, with what that run gave.
Figures come from schematic simulation. "Full run" is ``signoff run signoff/downconverter.toml`` at the five
locked corners.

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
       and 6.0 GHz at tt, 15.5 dB and 5.3 GHz at ss_hot. ``conversion`` gives 24.2 dB at ss_hot_lowrc. The pole
       needed neutralization of the mixers' Miller load (see the design failure notes).
   * - R2
     - 370 ohm with 1.5 pF is 287 MHz, not 250, and with the kit's spread ff_cold reaches 386 to 392 MHz.
     - high
     - The RC product on each mixer output, 0.63 ns counting all capacitance, is the controlling number.
     - ``gain_steps`` prints the mixer output's RC product: 0.636 ns at tt, 0.49 ns (ff_cold) to 0.80 ns
       (ss_hot). ``bandwidth`` at every corner in the full run: 186.7 MHz (ss_hot) to 342.4 MHz
       (ss_hot_lowrc).
   * - R3
     - The balun pole tilts the converted response, so the two sidebands have different corners and a
       one-sided sweep can miss either limit.
     - high
     - Tilt held within 0.3 dB over LO +/- 380 MHz, and bandwidth printed and judged for each sideband.
     - ``bandwidth`` prints both sidebands: 237.2 and 263.0 MHz at tt. ``input_match`` puts the balun tilt
       at 0.23 to 0.29 dB over the five corners.
   * - R4
     - Slow transistors with low passives at 85 C and 1.62 V lose about 5 dB, and no locked corner had it.
     - high
     - Corner ss_hot_lowrc added, typical gain budgeted at 26 dB or more.
     - ``conversion`` in the full run: 30.5 dB at tt, 24.2 dB at ss_hot_lowrc.
   * - R5
     - The headroom at ss_cold used nominal resistors, leaving the VGA sinks at their saturation edge.
     - medium
     - Headroom redone with high resistors, sinks sized for 0.15 V, IBIAS shunt 1 Mohm.
     - ``compression`` at ss_cold: -2.1 dBm, with the VGA compressing first. The operating point of the
       ``gain_steps`` circuit at ss_cold puts the mixer output at 1.14 V and the VGA sources at 0.30 V.
   * - R6
     - Transients started with the LO stopped, so a kick through the RF gates decayed over the window and
       read the gain up to 0.56 dB high.
     - medium
     - Every RF-mode transient solves its operating point with TEST at 1 and releases it at t = 0, and each
       bench states its settling time and is run once with the window doubled.
     - Doubled-window runs at tt: ``conversion`` gain 30.54 to 30.55 dB, ``bandwidth`` 237.2/263.0 to
       239.7/265.3 MHz, ``test_mode`` 0.084 to 0.096 dB, ``quadrature`` 0.4464 to 0.4464 degrees at 2.45 GHz;
       at ss_cold ``compression`` -2.144/-2.149 to -2.136/-2.151 dBm.
   * - R7
     - With the polyphase Q inputs tied only to each other, the Q half had no DC path.
     - low
     - The Q inputs of the first stage are tied to VSS inside lo_quadrature.
     - ``quadrature`` solves an operating point before its transient. At tt the held gates sit at 1.447 V and
       0.087 V and the Q inputs at 0 V.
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
     - ``compression`` at ss_cold: at the first level past the 1 dB point the VGA has lost 2.1 dB, the mixer
       0.09 dB and the balun none.
   * - R10
     - The phase rows sit in a configuration of kind models, which simulates the schematic. A layout that
       adds 1.5 degrees through unequal wiring to a 2 degree schematic would still print 2 degrees.
     - medium
     - The drawn lo_quadrature gets its own configuration of kind analog, whose quadrature bench runs on the
       extracted netlist at every corner, LO frequency and mismatch sample against the same 3 degree limits.
     - Not built yet. The layout and that configuration are listed in signoff/pending.
