The drawn LO quadrature block
=============================

``layout/lo_quadrature.tcl`` draws lo_quadrature in Magic from the kit's device cells and plain geometry:
the two-stage RC polyphase filter at the bottom and the four inverter chains above it. ``make layout``
writes ``build/layout/lo_quadrature.gds``; ``make layout-png`` writes ``doc/lo_quadrature_layout.png``.

.. image:: lo_quadrature_layout.png

Plan
----

- Filter. Ten slots run D, I+, I-, Q+, Q-, Q-, Q+, I-, I+, D, so each phase's two units sit at the same
  mean position and the four phases rotate through one array; the dummies at the ends are tied to VSS.
  Each slot holds one unit of every element of its phase: a stage-1 resistor beside its stage-1
  capacitors, and a stage-2 resistor string beside its stage-2 capacitors, so every resistor meets its
  capacitor inside the slot. Every unit is the same kit cell (res_high_po_5p73 of 4 um; MIM of 11.34 um
  square in stage 1 and 6.53 um square in stage 2, two in parallel for each schematic capacitor). The
  nets that pass between slots run on 3 um metal2 lines between 0.5 um VSS shields, and every change of
  layer is a via array; top plates leave in metal4 and bottom plates in metal3. The second release drew
  the resistors in one row and the capacitors in another, joined by 0.5 um lines, which with wire
  resistance cost about 6 degrees (review of the second release, R20).
- Chains. I+ and I-, and Q+ and Q-, are mirrored copies of one chain cell, centred over the filter; each
  output has the same length of wire to its pin, and each riser from the filter to a chain's coupling
  capacitor is jogged to the length of the longest. Every gate finger is contacted at both ends. Metal3
  straps 2.4 um wide run over the VDD and VSS rails, tied down at every source column (R21).
- Ports are labelled on metal in the top cell. The block is 220.8 um by 126.6 um (27,966 um\ :sup:`2`
  as ``signoff run signoff/lo_quadrature.toml`` prints it; 21,937 um\ :sup:`2` in the second release).

Checks, from ``signoff run signoff/lo_quadrature.toml`` (run of 2026-12-22 on this drawing, SIGNOFF PASS):
DRC clean in KLayout (one thread) and Magic, LVS matched, extraction with wire resistance (9,524
resistors in the extracted netlist). The planted layout fault ``tests/faults/stage2_cap_wrong_node.patch``
(the Q+ stage-2 capacitors' bottom plates taken from a_in instead of a_ip) is caught by LVS.

Extraction
----------

``signoff/lo_quadrature.toml`` extracts the block with wire resistance (``parasitics = "rc"``), and its
``quadrature`` bench judges that netlist. The channel configuration, ``signoff/downconverter.toml``,
simulates the capacitance-only extraction of the same drawing in every bench, because the netlist with
wire resistance takes about three minutes a run at one corner and frequency and would put the channel's
benches past the CI budget; the block bench with wire resistance is the one that judges the drawing's
phase error.

Sum of the parasitic capacitors on each net of the extraction with wire resistance (coupling capacitors
counted at both of their nodes, all nodes of a net together), read from the netlist of the same run. The
kit's device capacitance is not included.

.. list-table::
   :header-rows: 1

   * - Net
     - I+
     - I-
     - Q+
     - Q-
   * - stage-1 output (a\_)
     - 122.2 fF
     - 119.9 fF
     - 119.3 fF
     - 119.5 fF
   * - stage-2 output (b\_)
     - 94.2 fF
     - 94.4 fF
     - 96.3 fF
     - 99.7 fF
   * - chain input after the coupling capacitor (g\_)
     - 44.0 fF
     - 44.1 fF
     - 44.3 fF
     - 44.0 fF
   * - chain nodes x1, x2, x3
     - 27.5, 13.2, 11.0 fF
     - 27.4, 13.2, 11.0 fF
     - 27.5, 13.2, 11.0 fF
     - 27.4, 13.2, 11.0 fF
   * - output (LOI_P, LOI_N, LOQ_P, LOQ_N)
     - 11.0 fF
     - 11.0 fF
     - 11.0 fF
     - 11.0 fF

LO_P and LO_N carry 92.4 and 90.9 fF. The wider lines add about 25 fF to each stage-1 output and 18 fF
to each stage-2 output against the second release. Part of each filter-net figure is metal4 over metal3
inside the MIM capacitors, which Magic counts beside the device model; the second release's note that
this makes the extracted error err on the high side was wrong (R22), since the wire resistance that the
capacitance-only extraction left out moved the error far more, and upward.

Phase error, extracted against schematic
----------------------------------------

``quadrature`` on the block alone, loaded by kit transistors equal to the eight switch gates and by the
top-level LO wires. Extracted with wire resistance: ``signoff run signoff/lo_quadrature.toml`` (run of
2026-12-22). Schematic: ``signoff sim signoff/lo_quadrature.toml quadrature --schematic``, same corners
and deck (second release; the schematic has not changed). Limit: at most 3 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.40 GHz sch / ext
     - 2.45 GHz sch / ext
     - 2.50 GHz sch / ext
   * - tt
     - 0.263 / 0.172
     - 0.268 / 0.166
     - 0.262 / 0.153
   * - ss_cold
     - 0.249 / 0.537
     - 0.331 / 0.681
     - 0.427 / 0.833
   * - ss_hot
     - 0.501 / 0.803
     - 0.625 / 0.957
     - 0.762 / 1.123
   * - ss_hot_lowrc
     - 0.411 / 0.395
     - 0.302 / 0.292
     - 0.198 / 0.199
   * - ff_cold
     - 0.393 / 0.576
     - 0.330 / 0.482
     - 0.357 / 0.385

The bench prints the magnitude of the error. Duty cycle of each gate against half the supply in the same
run: 49.99 to 50.23% at tt, 47.13 to 47.38% at ss_hot and 50.89 to 51.10% at ff_cold.

CHANNEL_FIGURES
