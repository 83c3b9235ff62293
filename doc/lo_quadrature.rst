The drawn LO quadrature block
=============================

``layout/lo_quadrature.tcl`` draws lo_quadrature in Magic from the kit's device cells and plain geometry:
the two-stage RC polyphase filter at the bottom and the four inverter chains above it. ``make layout``
writes ``build/layout/lo_quadrature.gds``; ``make layout-png`` writes ``doc/lo_quadrature_layout.png``.

.. image:: lo_quadrature_layout.png

Plan
----

- Filter. Each stage's resistors form one row and its MIM capacitors another. The slots run
  D, I+, I-, Q+, Q-, Q-, Q+, I-, I+, D, so each phase's two units sit at the same mean position and the
  four phases rotate through one array; the dummies at the ends are tied to VSS. Every unit is the same
  kit cell (res_high_po_5p73 of 4 um; MIM of 11.34 um square in stage 1 and 6.53 um square in stage 2,
  two in parallel for each schematic capacitor). The stage outputs run on metal2 lines between VSS
  shields; top plates leave in metal4 and bottom plates in metal3.
- Chains. I+ and I-, and Q+ and Q-, are mirrored copies of one chain cell; each output has the same
  length of wire to its pin, and each riser from the filter to a chain's coupling capacitor is jogged to the
  length of the longest. Every gate finger is contacted at both ends.
- Ports are labelled on metal in the top cell. The block is 215.8 um by 101.6 um (21,937 um\ :sup:`2`
  as ``signoff run signoff/lo_quadrature.toml`` prints it).

Checks, from ``signoff run signoff/lo_quadrature.toml`` in the full run of this release: DRC clean in
KLayout (one thread) and Magic, LVS matched, capacitance-only extraction with 102 MOS devices, 24 MIM
capacitors and 34 resistors. The planted layout fault ``tests/faults/stage2_cap_wrong_node.patch`` (the Q+
stage-2 capacitors' bottom plates taken from a_in instead of a_ip) is caught by LVS.

Extracted capacitance
---------------------

Sum of the parasitic capacitors on each node of the extracted netlist (coupling capacitors counted at
both of their nodes), read from the ``quadrature`` run at tt of the same signoff run. The kit's device
capacitance is not included.

.. list-table::
   :header-rows: 1

   * - Node
     - I+
     - I-
     - Q+
     - Q-
   * - stage-1 output (a\_)
     - 94.9 fF
     - 94.2 fF
     - 93.9 fF
     - 92.4 fF
   * - stage-2 output (b\_)
     - 76.1 fF
     - 76.9 fF
     - 78.0 fF
     - 78.3 fF
   * - chain input after the coupling capacitor (g\_)
     - 43.2 fF
     - 43.2 fF
     - 43.3 fF
     - 43.0 fF
   * - chain nodes x1, x2, x3
     - 26.7, 13.0, 10.8 fF
     - 26.7, 13.0, 10.8 fF
     - 26.7, 13.0, 10.8 fF
     - 26.6, 13.0, 10.8 fF
   * - output (LOI_P, LOI_N, LOQ_P, LOQ_N)
     - 10.6 fF
     - 10.6 fF
     - 10.6 fF
     - 10.6 fF

LO_P and LO_N carry 77.6 and 75.2 fF. About a quarter of each filter-node figure is metal4 over metal3
inside the MIM capacitors, which Magic counts beside the device model and which is probably not physical;
the extracted phase error therefore errs on the high side.

Phase error, extracted against schematic
----------------------------------------

``quadrature`` on the block alone, loaded by kit transistors equal to the eight switch gates and by the
top-level LO wires. Extracted: ``signoff run signoff/lo_quadrature.toml`` (full run). Schematic:
``signoff sim signoff/lo_quadrature.toml quadrature --schematic``, same corners and deck. Limit: at most
3 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.40 GHz sch / ext
     - 2.45 GHz sch / ext
     - 2.50 GHz sch / ext
   * - tt
     - 0.263 / 0.389
     - 0.268 / 0.366
     - 0.262 / 0.332
   * - ss_cold
     - 0.249 / 0.411
     - 0.331 / 0.549
     - 0.427 / 0.700
   * - ss_hot
     - 0.501 / 0.763
     - 0.625 / 0.924
     - 0.762 / 1.095
   * - ss_hot_lowrc
     - 0.411 / 0.028
     - 0.302 / 0.066
     - 0.198 / 0.151
   * - ff_cold
     - 0.393 / 0.090
     - 0.330 / 0.022
     - 0.357 / 0.046

The bench prints the magnitude of the error. The extraction raises it by 0.07 to 0.33 degrees at tt,
ss_cold and ss_hot and lowers it at ss_hot_lowrc and ff_cold; both fit one shift of the same direction,
0.07 to 0.38 degrees, if the schematic's error has the other sign at those two corners, which this bench
does not print. In the channel
(``quadrature`` in ``signoff/downconverter.toml``, the mixers' gates as load) the extracted block gives at
most 1.105 degrees (ss_hot, 2.50 GHz), and with 20 mismatch samples at tt at most 0.97 degrees (2.40 GHz,
mean 0.42 over all samples and frequencies). At the ss, 1.62 V, -40 C low-passive crossing the worst of 20
samples is 1.58 degrees (2.40 GHz) (``make crossings``, ``doc/crossings.rst``).

Duty cycle of each switch gate against half the supply, channel run at 2.45 GHz: 52.1 to 52.2% at tt,
51.0 to 51.1% at ss_hot.
