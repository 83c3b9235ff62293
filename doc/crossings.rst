Crossings
=========

Each block's shortest benches were run once at the crossings that the specification's supply, temperature
and process ranges allow but no locked corner holds. ``make crossings`` runs them through
``benches/crossings.toml``, which adds these corners to the channel's configuration. The lo_quadrature is
its extracted layout, and the other blocks are schematics. The figures below are from that run on the
second release (commit 861ef42); the logic and the calibration of the fourth release follow at the end.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_lowv_lowrc
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_lowv_highrc
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_highrc
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_highv_lowrc
     - ss
     - 1.98 V
     - 85 C
     - low

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 26 12 11 11 11 11 11

   * - Figure (limit)
     - ss_cold_lowrc
     - ff_hot_lowv_lowrc
     - ff_hot_lowv_highrc
     - ff_cold_highrc
     - ss_hot_highv_lowrc
     - met
   * - Conversion gain, dB (18 or more)
     - 28.77
     - 25.78
     - 31.34
     - 37.55
     - 26.42
     - yes
   * - Image rejection, dB (20 or more)
     - 46.28
     - 54.54
     - 40.48
     - 51.35
     - 59.66
     - yes
   * - Bandwidth, lower and upper sideband, MHz (170 to 380)
     - 309.8, 340.5
     - 296.4, 336.2
     - 195.0, 208.8
     - 207.7, 212.9
     - 295.1, 338.2
     - yes
   * - Gain range, dB (14 to 18)
     - 15.98
     - 15.25
     - 15.54
     - 16.43
     - 16.00
     - yes
   * - Smallest gain step, dB (0.1 or more)
     - 5.24
     - 4.84
     - 4.75
     - 4.63
     - 4.97
     - yes
   * - Phase error, worst of 2.40, 2.45 and 2.50 GHz, degrees (3 or less)
     - 0.27
     - 0.18
     - 0.92
     - 0.47
     - 0.16
     - yes
   * - Test-mode step error, dB (0.5 or less)
     - 0.056
     - 0.058
     - 0.095
     - 0.222
     - 0.057
     - yes
   * - Test-mode gain less RF-mode gain, I and Q, dB (project row, 0 to 4)
     - 0.96, 0.99
     - 1.71, 1.71
     - 2.78, 2.77
     - 2.49, 2.49
     - 1.04, 1.03
     - yes
   * - Held gate level, % of VDD (project row, 90 or more)
     - 100
     - 100
     - 100
     - 100
     - 100
     - yes
   * - Start-up after supply ramp and after TEST release, ns (1000 or less)
     - 11.43, 7.76
     - 11.84, 10.20
     - 16.73, 15.92
     - 14.29, 13.47
     - 11.43, 8.98
     - yes
   * - Power in RF mode, mW (110 or less, typical only)
     - 68.0
     - 83.2
     - 82.5
     - 122.0
     - 110.7
     - not a row here

The power row is specified at the typical corner alone (93.4 mW at tt in the full run). At the crossings it
is printed for information, and ``signoff sim`` still judges it against 110 mW, so the make target exits
non-zero on the 122.0 mW that fast transistors draw at 1.98 V and -40 C and the 110.7 mW of slow
transistors at 1.98 V and 85 C. No other row was missed.

The phase error was also run with 20 mismatch samples at ss_cold_lowrc, the crossing that set the chains'
size (see the design failure notes). The worst sample (sample 8 of the fixed seed) gave 1.58, 1.50 and 1.44
degrees at 2.40, 2.45 and 2.50 GHz on the extracted lo_quadrature, with means of 0.45, 0.43 and 0.42
degrees, against the 3 degree limit. On the schematic the same crossing had given 1.24 degrees worst, so
the layout adds about 0.34 degrees there, and the 2 degrees planned before layout holds with it.

The whole target took 7.6 minutes on 8 cores (``make crossings``, 457 s).

Logic pins and calibration of the fourth release
------------------------------------------------

``signoff sim`` of ``benches/crossings.toml`` with ``schmitt``, ``sequencer_pins`` and
``offset_calibration`` at the five crossings, on commit 4450a86 (``build/crossings/logic``), the Schmitt
trigger a schematic and the logic the routed netlist on the kit's cell transistors:

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_lowrc
     - ff_hot_lowv_lowrc
     - ff_hot_lowv_highrc
     - ff_cold_highrc
     - ss_hot_highv_lowrc
   * - Schmitt hysteresis, % of VDD (10 or more)
     - 45.3
     - 30.9
     - 30.9
     - 35.9
     - 33.5
   * - Schmitt output edge, ns (0.5 or less)
     - 0.335
     - 0.237
     - 0.237
     - 0.189
     - 0.232
   * - Sequence errors, four strobes with 1 us edges through 500 ohm (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Code defined after TEST toggled inside a strobe (1)
     - 1
     - 1
     - 1
     - 1
     - 1

``test_mode`` at ff_cold_highrc (ff, 1.98 V, -40 C, high passives), the crossing of design review R32, with
4 mismatch samples (``signoff sim`` of ``benches/crossings.toml`` on commit 4119811, schematic,
``build/crossings/test_mode_mismatch``): the largest step error was 0.177 dB nominal and 0.121 to 0.207 dB
over the samples (at most 0.5 dB), the test-mode gain offset 2.67 to 2.70 dB (0 to 4 dB), every held gate
at 100% (at least 90%) and the wrap error 0.014 dB (at most 0.1 dB). Every row was met.

The RF-mode calibration in the same run (``offset_calibration``, logic at transistor level, state 3) finished
at two crossings; the three ff crossings were stopped unfinished after about 24 minutes of one core each,
because on a host that lost about 23% of its time to others they could not end within the session.
These runs used the deck as it was on 4450a86 (strobe high 20 ns, 20 ns reads, the solver's default
trtol); the deck of a4b01d6 (10 ns, 10 ns, trtol=12) has not been run at those two.
The deck of a4b01d6 ran at the three ff crossings (``signoff sim`` of ``offset_calibration`` on commit
74e3e3e, ``build/crossings/calibration_ff``, 40 minutes for the three side by side), every residual met:

- ff_hot_lowv_lowrc: before -0.29 / -0.25 mV, residual 0.24 / 0.28 mV, codes 63 / 63
- ff_hot_lowv_highrc: before -0.31 / -0.23 mV, residual -0.31 / 0.32 mV, codes 64 / 63
- ff_cold_highrc: before -0.50 / -0.14 mV, residual -0.25 / -0.33 mV, codes 63 / 64

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset before, I / Q (mV)
     - Residual, I / Q (mV, at most 3)
     - Codes
     - States 2, 1, 0 after, I / Q (mV)
   * - ss_cold_lowrc
     - -0.43 / -0.49
     - 0.27 / 0.21
     - 63 / 63
     - 0.09, 0.08, 0.03 / 0.19, 0.06, 0.06
   * - ss_hot_highv_lowrc
     - -0.44 / -0.40
     - 0.40 / 0.42
     - 63 / 63
     - 0.23, 0.12, 0.06 / 0.23, 0.13, 0.07
   * - ff_hot_lowv_lowrc, ff_hot_lowv_highrc, ff_cold_highrc
     - not run to the end
     -
     -
     -
