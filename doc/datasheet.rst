=====================
exor-loom cell library
=====================

exor-loom cells sit in the 2.72 um rows of sky130_fd_sc_hd and are drawn by
the synthesiser in loom/ from the subcircuits in cells/. The row is drawn
like the kit's own cells. The nfets stand on the bottom of their row and the
pfets hang from the top of theirs, every gate contact sits at one height in
the band between them, and columns are compacted on the 0.005 um grid with
only the cell width rounded to whole sites. Gate pads jog away from a net
that must cross the band on li1 between two gates.

1 Row geometry
==============

Every height of the row is derived in template/sky130_hd.tcl from the kit
rule it stands on and a margin of 0.01 um on spacings. Enclosures and
extensions take no margin. The heights are listed in the table below, and
``tests/tcl/test_layout.tcl`` moves each one 0.005 um past its rule and
checks that the row check names that rule.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Value
     - Height (um)
     - Set by
   * - poly end, bottom
     - 0.115
     - half of poly.2 plus the margin from the cell edge
   * - nfet diffusion bottom
     - 0.245
     - poly.8 end cap of 0.13 um
   * - nfet diffusion top
     - 0.875
     - licon.14 (0.19 um plus margin) below the gate licon
   * - gate licon
     - 1.075 to 1.245
     - the kit's height, npc 0.975 to 1.345 um
   * - gate pad poly and li1
     - 0.995 to 1.325
     - licon.8a and li.5 end enclosures of 0.08 um along the gate
   * - psdm edge
     - 1.365
     - licon.9 (0.11 um plus margin) above the gate licon
   * - pfet diffusion bottom
     - 1.49
     - psd.5a (0.125 um) inside psdm, and 0.235 um plus margin from the
       gate licon
   * - pfet diffusion top
     - 2.475
     - poly.8 end cap below a poly end 0.115 um from the top edge

The column pitches between gate centres follow from the same table. They
are 0.45 um across a contacted junction (licon.11 on both sides), 0.40 um
across an uncontacted series node (poly.7's 0.25 um of diffusion past a
gate), 0.485 um where two fingers of unequal width share diffusion, and
1.02 um across a break. Two gate pads at one height need 0.49 um between
their centres for poly.2, so a long run of columns settles near that pitch
unless pads jog.

2 Finger limits and the width hole
==================================

The finger limits are the room between the row heights. They are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Device
     - Least finger (um)
     - Finger limit (um)
   * - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.63
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 0.985

An nfet wider than 0.63 um and narrower than 0.84 um can neither be one
finger nor be folded into two fingers of 0.42 um or more, because the
combined models have no bin below 0.42 um. The reader stops on such a
device with its name and the hole. Every pfet width of 0.42 um or more can
be drawn. A device that needs more than 16 fingers (10.08 um of nfet or
15.76 um of pfet) is refused by the reader.

Two licons stacked along a finger need 0.60 um of diffusion where 0.06 um
of diffusion lies beside the cuts (two end enclosures of 0.04 um, two cuts
and licon.2 with its margin), and 0.64 um where only 0.04 um lies beside
them (licon.5c then asks 0.06 um along the finger). Every diffusion contact
of the row has 0.06 um or more beside its cuts, so the cut rule asks for
two cuts from 0.60 um. An nfet strap on a signal net is 0.33 um wide when
it carries two cuts, because a narrow strap needs li.5's end enclosure and
would reach the VGND rail's li1. ``make cells`` and ``make cases`` print
every contact that keeps one cut, with its reason.

3 Implant step at a kit neighbour
=================================

exor-loom cells start psdm at 1.365 um, 0.01 um above the kit's 1.355 um,
so psdm steps at a junction with a kit cell. The step was probed before the
template moved. ex_mux2t_1 as drawn on the previous row was built with
``make cells CELLS=ex_mux2t_1`` and judged by ``signoff run
signoff/psdm_probe.toml --only drc,abutment`` with ``library.abuts`` set to
sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__inv_1 and
sky130_fd_sc_hd__tapvpwrvgnd_1, once with psdm at 1.355 um and once at
1.365 um (the probe configuration was a scratch copy and is not part of the
repository). Both runs passed drc (the kit's KLayout deck and Magic) and
abutment on 15 junctions in 7 rows, in which every kit cell met both edges
of the mux in both of its flips. The GDS of the second run holds psdm from
1.365 um. The probe ran on the previous row, so licon.9 at the new gate
licon is covered by the drc runs of section 4, not by the probe.

4 Cells and routing cases
=========================

The routing cases in tests/cases/routing are sized at the finger limits and
synthesised once each, with no retry. Their widths are listed in the table
below against the kit cell of the same function, from the kit's LEF sizes.
Widths and results come from ``make cases JOBS=4`` and ``make
cells JOBS=2`` at commit 94ce5dc on the 8-core machine of the project, and
from ``make signoff-cases`` (the run of ``signoff run signoff/cases.toml
--only drc,lvs,lef,logic``) on that build: 6 of the 13 cases pass drc,
lvs, lef and logic.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 20 38

   * - Cell
     - Devices
     - Width (um)
     - Kit cell, width (um)
     - Status
   * - case_inv
     - 2
     - 1.38
     - inv_1, 1.38
     - passes drc, lvs, lef and logic at both corners
   * - case_nand2
     - 4
     - 2.30
     - nand2_1, 1.38
     - passes drc, lvs, lef and logic at both corners; the exits of
       its output take two sites more than the kit
   * - case_nand3
     - 6
     - 2.76
     - nand3_1, 1.84
     - passes drc, lvs, lef and logic at both corners
   * - case_nor3
     - 6
     - 2.76
     - nor3_1, 1.84
     - passes drc, lvs, lef and logic at both corners
   * - case_aoi22
     - 8
     - 3.68
     - a22oi_1, 2.76
     - passes drc, lvs, lef and logic at both corners, with one
       junction widened
   * - case_oai21
     - 6
     - 3.68
     - o21ai_1, 1.84
     - passes drc, lvs, lef and logic at both corners, with two
       junctions widened and one site added for a pin
   * - case_xor2
     - 12
     - not drawn
     - xor2_1, 3.22
     - after two widenings A, AN, B, BN, N1, N2 and X still crowd
       each other at x = 0.23 um
   * - case_maj3
     - 12
     - not drawn
     - maj3_1, 3.68
     - after two widenings A, B, C, P2 and XN still crowd each
       other at x = 0.83 um
   * - case_xnor2
     - 12
     - not drawn
     - xnor2_1, 3.22
     - after two widenings A, AN, B, BN, N1, N2 and Y still crowd
       each other at x = 0.23 um
   * - case_ha
     - 18
     - not drawn
     - ha_1, 4.60
     - effort limit spent; last conflict among A, AN, B, BN, CN,
       COUT, N1, N2, P2 and SUM at x = 3.91 um
   * - case_mux2t
     - 12
     - not drawn
     - mux2_1, 4.14
     - effort limit spent; last conflict among A0N, A1, A1N, S, SN
       and XN at x = 1.285 um
   * - case_xorxnr2
     - 18
     - not drawn
     - xor2_1 plus xnor2_1, 6.44
     - effort limit spent; last conflict among A, AN, B, BB, BN, X,
       XNI, XOI and Y at x = 1.15 um
   * - case_fa28
     - 28
     - not drawn
     - fa_1, 7.36
     - effort limit spent; last conflict among A, B, CIN, COUT,
       COUTN, N2, N3, P2, P3 and SUMN at x = 0.985 um
   * - ex_mux2t_1
     - 12
     - not drawn
     - mux2_1, 4.14
     - effort limit spent; last conflict among A0N, A1, A1N, S, SN
       and XN at x = 1.285 um
   * - ex_xorxnr2_1
     - 18
     - not drawn
     - xor2_1 plus xnor2_1, 6.44
     - effort limit spent; last conflict among A, AN, B, BB, BN,
       XNI, XOI and Y at x = 1.15 um

The router works on li1 and on met1 along the tracks at y = 0.17 + 0.34 j
um. Every via carries the cut rule's two mcons, either side by side along
its track (0.54 um of li1 and 0.66 um of met1 along the track) or stacked
across it, along a strap or a vertical li1 wire (0.54 um of li1 and 0.60 um
of met1 across the track). Each port's route ends in a pin bar over two
access points of the pin grid within four pin pitches of the port's
terminals; the first way negotiates the bars with the nets, and a second
way routes the nets first and lays the pins over them. The search prices
each via's met1 pad, li1 and cuts against the other nets' routed shapes as
rectangles, and each pass judges the met1 and mcons of two nets as
rectangles too, so two via pads with no node between them count as a
conflict (tests routing-crowd-1 to -4). The nodes stand on the placement's
vertical lines and on a ladder of heights 0.17 um apart (``routing_rung``
in the template), with the heights of the tracks, terminals, gate contacts
and pins added (test routing-rung-1). On the drawn cases the 0.17 um ladder
gives the widths of the 0.05 um ladder that it replaced with about half the
node expansions (tclsh runs of ``loom::synthesise`` on all thirteen cases
with each ladder, on the router of f99af28).
Where the router needs more room it widens the junction with the most
conflicts by a site, at most once for every four columns and never fewer
than twice, and adds sites at the right edge for pins. Its work on a cell
is limited by a count of 1.5 million node expansions of its search
(``routing_effort`` in the template), so a cell that does not route stops
with the nets and place of its last conflict. The widenings and the added
sites are printed for each cell by ``make cells`` and ``make cases``.

The placement leaves an li1 exit beside every signal contact: the pads keep
0.35 um from the contact's x, and a column whose pad cannot clear the
contacts on both its sides keeps that distance only from the contacts
between two gates. The exits cost width: case_nand2 is 2.30 um where the
kit's nand2_1 is 1.38 um.

The routing room of the row is small. A horizontal li1 track is left at
0.73 um over the nfets and at 1.59 um (and 1.94 um under one-cut straps)
over the pfets. An nfet of 0.60 um or more carries two cuts whose strap
reaches 0.805 um and closes the nfet track there. A net contacted in both
rows crosses the band in a corridor that closes every li1 track at its x,
so each net that crosses another's corridor needs met1 and two vias.
Worked from the template's rules and margins (arithmetic, not a run), a
two-mcon via fits on a net's own pfet strap at y = 1.87 um, on its own
gate pad at 1.19 um where the neighbouring nfet straps hold one cut, and in
its own corridor; a stacked via blocks the met1 tracks on either side of
its own, and a via on an nfet strap needs a widened junction (finding G5).

ex_xorxnr2_1 is re-sized for the row in the same way: its output inverters
are at the finger limits, the AN and BB inverters have 0.42 um nfets and
0.63 um pfets, the BN inverter, which also drives the BB inverter, has
0.55 um and 0.82 um, and the eight transmission-gate devices are at the
least finger. The reason for each size stands beside it in
cells/ex_xorxnr2_1.spice.

ex_mux2t_1 is re-sized for the row. Its output inverter is at the finger
limits (nfet 0.63 um, pfet 0.985 um), the input and select inverters have
0.42 um nfets and 0.63 um pfets, and the transmission gates are at the
least finger, because they drive only the gate of the output inverter. With
common-gate columns its large network keeps one break. XN is contacted in
both rows at the junction of the two transmission gates, and A0N, A1N and
SN must each cross its corridor. Probe runs on the router of f99af28, not
part of CI, negotiated its nets alone, without pins, for up to 40 passes:
with two sites added at every junction (a placement of 9.20 um, as
compaction takes up part of them) the nets route at pass 12, and with one
site (6.90 um) conflicts are left. With pins, neither way
of routing finds a route at the two-site placement. Widened one site at a
time at the junction with the most conflicts, the nets alone route at
12.42 um after 16 widenings (three times the kit's mux2_1), and those of
ex_xorxnr2_1, with the sizes of the previous row, still conflict at
11.50 um after 7 widenings, where that probe was stopped.

A second probe, also outside the repository and CI, asks whether any legal
routing of a cell's nets (without pins) exists on the router's own grid:
the nodes, the via sites and the spacing of every node square, run and via
shape of two nets, as the router judges them, written as a satisfiability
problem for z3 4.13 with one path from each net's first terminal to each
other terminal. It finds routings of case_aoi22 and case_nand2 at their
placed widths in under a second. For ex_mux2t_1 it proves that none exists
at the placed width of 5.98 um, nor at any of the 16 widened placements
tried up to 7.36 um. It finds one at three placements of 7.82 um (two
sites added at the first three junctions, at the second to fourth, or
0.6 um at every junction) and at 9.20 um. It proves that none exists for
case_xor2 at 5.98 and 6.90 um and finds one at 9.20 um, and that none
exists for the re-sized ex_xorxnr2_1 at its placed width of 8.74 um. The
negotiation of the nets alone, up to 40 passes, ends with conflicts at the
three 7.82 um placements of the mux and at the 9.20 um placement of
case_xor2, and routes the mux at 9.20 um. On this row, then, the XOR family
needs widening before any router can route it, and the negotiation misses
routings that exist.

With pins added to that probe (each port's route ends in one of the bars
that the router offers, with its access landing clear of every met1 and
mcon), ex_mux2t_1 has no routing at 5.98 um or at the three 7.82 um
placements, and has one at 8.28 um (one site added at the first and last
junctions, two at the three between) and at 9.20 um, where both ways of the
router fail. The 8.28 um routing of a second solve, in which six notch
fills that crowded other nets in the first answer are ruled out, was
painted by loom's own paint and views
on a scratch copy: signoff passed drc, abutment (15 junctions in 8 rows),
lvs (12 devices and 8 ports), pex, lef, original and logic at both corners
for it. The probe's scripts are kept on the branch probe/sat-routing, not
in the product.

Synthesis times of the CI run of commit b58e969 on a fresh clone, two
cells at a time (JOBS=2), are 1 to 16 s for the drawn cases. A cell that
does not route stops after 63 to 234 s, most of them at the effort limit,
against the 20 s and 2 min expected of an 18- and a 32-device cell. That
commit has the router of this build; the placement of a row-end contact
and the sizes of ex_xorxnr2_1 changed after it.

Pictures of the drawn cells are in doc/cells, written from build/cases/gds
by ``$PYTHON_EXE doc/cells/render.py build/cases/gds/NAME.gds
doc/cells/NAME.png``.
