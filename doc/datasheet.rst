=====================
exor-loom cell library
=====================

exor-loom cells sit in the 2.72 um rows of sky130_fd_sc_hd and are drawn by
the synthesiser in loom/ from the subcircuits in cells/. Every cell places
its nfets in one row under a shared gate band and its pfets in a row above
it, with gate contacts at two heights of the band and one free li1 track
between them. A net that is contacted in both rows at one junction crosses
the band on li1, which costs that junction a second site. A pair of
transmission-gate columns whose gate nets swap is joined by a poly jumper
under the shared node.

1 Cells
=======

The cells of the first part are listed in the table below against the kit
cells of the same function. Widths come from the ``make cells`` run of
2026-12-20 on the commit that adds this table, whose log line for each cell
reads ``loom: NAME width ...``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 20 36

   * - Cell
     - Devices
     - Width (um)
     - Kit cells, width (um)
     - Status
   * - ex_mux2t_1
     - 12
     - 5.06
     - mux2_1, 4.14
     - routed in 5 passes with no widening; passes drc, abutment, lvs,
       pex, lef and original of signoff
   * - ex_xorxnr2_1
     - 18
     - not drawn
     - xor2_1 plus xnor2_1, 6.44
     - the router does not converge on it, so no layout is written

ex_mux2t_1 is 0.92 um wider than the kit's mux2_1. Its three output nodes
(A0N, XN and A1N) each take a two-site junction so that they cross the band
on li1.

2 Template limits
=================

The row geometry of template/sky130_hd.tcl sets the finger limits in the
table below. A device between a limit and 0.84 um cannot be folded into
fingers of 0.42 um or more and stops the synthesis with its name.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Device
     - Least finger (um)
     - Finger limit (um)
   * - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.45
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 0.47

The pfets of both cells were sized at 0.58 um (and 1.16 um for the BN
inverter of ex_xorxnr2_1) in the first ngspice function runs. They are drawn
at 0.47 um to fit the template, so the output rise is slower than in those
runs. Delays are characterised in a later part.
