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

4 Routing
=========

Each cell is routed exactly on a grid of li1 and met1 by the solver z3
(Debian's package z3, 4.13.3 on this machine). A placement's routing is
written as a satisfiability problem into the cell's run folder
(build/run/NAME, or build/cases/run/NAME for a routing case) and solved
with one thread, a fixed seed and z3's resource limit (rlimit). The values
of the solver and the grid are listed in the table below, from the routing
entries of template/sky130_hd.tcl.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Value
     - Setting
     - Meaning
   * - rlimit
     - 600,000,000
     - z3's resource count for one call
   * - calls
     - 16
     - calls of the solver for one cell, over every placement tried
   * - sites
     - 16
     - the most sites that the width search adds to the compacted placement
   * - seed
     - 1
     - z3's random seed (smt.random_seed and sat.random_seed)
   * - window
     - 0.92 um
     - how far a net's path may run beyond the x-span of its two ends
   * - pins offered
     - 40
     - pin bars offered to each port, nearest to its terminals first
   * - ladder
     - 0.175 um
     - node heights between the track, terminal, gate contact and pin
       heights
   * - merge
     - 0.05 um
     - a grid line closer than this to a kept line is dropped

4.1 Grid and problem
--------------------

The vertical grid lines are the pads and contacts, then the pin grid and
the gates, with a line midway between two lines that leave room for an li1
wire between them. The node heights are the met1 tracks (y = 0.17 + 0.34 j
um between the rails), the terminal centres, the gate contact centre and
the pin heights, with a ladder of 0.175 um between them, so that two li1
wires of different nets two rungs apart keep li.3 plus its margin. A line
or height closer than 0.05 um to one kept before it is dropped, because no
two nets can use both.

An item is a piece of wire that one net may own: an li1 step between two
neighbouring nodes, a met1 step along a track, or a via at a track node.
Every via carries the cut rule's two mcons, side by side along its track or
stacked across it. An item that comes within a spacing of another net's
fixed shape (straps, pads, rails and their mcons) is closed to that net.
The problem holds the following clauses.

* An item is owned by at most one net.
* Two items that come closer than a spacing of the table plus its margin,
  judged corner to corner on every layer that they draw, are never owned by
  two nets.
* Two vias whose mcons come closer than ct.2 plus its margin are never both
  drawn, whichever nets own them, so two vias of one net on neighbouring
  tracks are excluded too.
* Each net has one commodity for each terminal but the first: a set of
  items in which every node has 0 or 2 items and the two terminals 1 each,
  so it holds a path between them. An item is owned by a net exactly when
  one of the net's commodities uses it.
* Each commodity stays within its window, the x-span of its two ends
  widened by 0.92 um. Unsat therefore means that no routing exists on this
  grid within the windows.
* Each signal port ends on exactly one of its 40 nearest pin bars (an li1
  bar over two access points of the pin grid, within four pin pitches of
  the port's terminals), reached by a commodity of its own. A chosen bar
  keeps li.3 from other nets. Its access landing, the met1 of the kit's
  L1M1_PR via on a horizontal track (0.29 by 0.23 um), keeps m1.2 from
  every met1 of the cell, its own net's included, because LEF writes the
  cell's own met1 as obstruction, and its mcon keeps ct.2 from every via.
  A landing of that shape blocks only its own track.

A sat answer is read back into shapes, and items that a commodity left
apart from the net's terminals are dropped. Two shapes of one net closer
than the spacing are joined by a fill. A fill that crowds another net's
shape or a pin's access landing is ruled out by a clause over the items
that drew it, and the solver is called again. A fill whose common span is
narrower than the layer's width leaves a neck that breaks li.1 or m1.1. No
clause rules that out yet, and the drawn cells are held to it by signoff's
drc only. An unknown answer at the
rlimit fails the cell. A cell is not split into sub-networks.

4.2 Width search
----------------

Widths are tried in increasing order, the compacted placement first. Each
wider placement adds one site, at the position with the highest demand per
site that it already holds. The demand of a junction between two columns
is one and one more for every signal net whose terminals lie on both sides
of it. The cell's left and right edges are positions too, with a demand of
the nets that have a terminal beyond the end column, because a site there
always widens the cell where compaction may take up one at a junction. A
placement equal to one already tried is passed over. The compacted width is
reported proved unroutable when its placement is unsat and every placement
with one site more at a junction is wider. Any other unsat answer decides
its single placement only. ``make cells`` and ``make cases`` print a line
for every placement tried, with its width, the sites added by position, the
outcome, the calls, the variables and clauses of the problem, the rlimit
count and the solver's seconds.

4.3 Widths
----------

The widths of the library cells and the routing cases are listed in the
table below against the kit cell of the same function, from the kit's LEF
sizes. They come from ``make cells JOBS=2`` and ``make cases JOBS=6`` at
commit 508bbf3 on the 8-core machine of the project, one Magic process and
one z3 thread a cell. The last column gives the widest placement decided
unsat, the calls and the whole synthesis time of the cell with its views.
``make signoff-cases`` (``signoff run signoff/cases.toml --only
drc,lvs,lef,logic``) on that build passed drc, lvs, lef and logic at both
corners for every case, and ``make signoff`` passed drc, abutment, lvs,
pex, lef, original and logic for both library cells. No compacted width was
proved unroutable, because each has a placement with one site more at a
junction that compaction takes up. The routing cases are sized at the
finger limits and synthesised once each, with no retry.

.. list-table::
   :header-rows: 1
   :widths: 16 9 13 12 20 30

   * - Cell
     - Devices
     - Compacted (um)
     - Drawn (um)
     - Kit cell, width (um)
     - Search
   * - case_inv
     - 2
     - 1.38
     - 1.38
     - inv_1, 1.38
     - 1 call, 2 s
   * - case_nand2
     - 4
     - 2.30
     - 2.30
     - nand2_1, 1.38
     - 1 call, 1 s
   * - case_nand3
     - 6
     - 2.76
     - 2.76
     - nand3_1, 1.84
     - 1 call, 1 s
   * - case_nor3
     - 6
     - 2.76
     - 2.76
     - nor3_1, 1.84
     - 1 call, 2 s
   * - case_aoi22
     - 8
     - 3.68
     - 3.68
     - a22oi_1, 2.76
     - one site taken up by compaction, 2 calls, 5 s
   * - case_oai21
     - 6
     - 2.76
     - 3.68
     - o21ai_1, 1.84
     - 3.22 um unsat, 3 calls, 5 s
   * - case_maj3
     - 12
     - 4.60
     - 6.44
     - maj3_1, 3.68
     - 5.98 um unsat, 7 calls, 26 s
   * - case_xor2
     - 12
     - 5.98
     - 9.66
     - xor2_1, 3.22
     - 9.20 um unsat, 12 calls, 140 s
   * - case_xnor2
     - 12
     - 5.98
     - 9.66
     - xnor2_1, 3.22
     - 9.20 um unsat, 12 calls, 192 s
   * - case_ha
     - 18
     - 8.28
     - 11.50
     - ha_1, 4.60
     - 11.04 um unsat, 10 calls, 198 s
   * - case_mux2t
     - 12
     - 5.98
     - 7.82
     - mux2_1, 4.14
     - 7.36 um unsat, 6 calls, 48 s
   * - case_xorxnr2
     - 18
     - 8.74
     - 11.50
     - xor2_1 plus xnor2_1, 6.44
     - 11.04 um unsat, 9 calls, 272 s
   * - case_fa28
     - 28
     - 9.66
     - 14.26
     - fa_1, 7.36
     - 13.80 um unsat, 15 calls, 266 s
   * - ex_mux2t_1
     - 12
     - 5.98
     - 7.82
     - mux2_1, 4.14
     - 7.36 um unsat, 6 calls, 46 s
   * - ex_xorxnr2_1
     - 18
     - 8.74
     - 11.50
     - xor2_1 plus xnor2_1, 6.44
     - 11.04 um unsat, 9 calls, 274 s

The routing cases are 1.00 to 3.00 times the width of the kit cell (median
1.79 over the thirteen), ex_mux2t_1 is 1.89 times mux2_1, and ex_xorxnr2_1
is 1.79 times xor2_1 and xnor2_1 side by side. The grid has li1 and met1
only, with every gate contact at one height. The kit's mux2_1 and xor2_1
also use gate contacts at three heights, poly between columns of one gate
net and li1 over the diffusions, which this router does not have yet.

4.4 Problem sizes
-----------------

The problems of the three largest routing cases are listed in the table
below, from the ``route:`` lines of the same run of ``make cases JOBS=6``
at 508bbf3 (build/cases/log/NAME.result). The rlimit and the seconds are
z3's, on one core.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 14 34

   * - Case
     - Answer
     - Variables
     - Clauses
     - rlimit, time
   * - case_mux2t
     - unsat at the compacted 5.98 um
     - 13,104
     - 190,393
     - 4.8 million, 2.1 s
   * - case_mux2t
     - first sat, at 7.82 um
     - 15,657
     - 224,687
     - 11.2 million, 4.0 s
   * - case_xorxnr2
     - unsat at the compacted 8.74 um
     - 18,300
     - 259,177
     - 7.7 million, 3.1 s
   * - case_xorxnr2
     - first sat, at 11.50 um
     - 22,360
     - 314,866
     - 175 million, 34.8 s
   * - case_fa28
     - unsat at the compacted 9.66 um
     - 24,625
     - 288,716
     - 7.4 million, 3.0 s
   * - case_fa28
     - first sat, at 14.26 um
     - 29,985
     - 340,659
     - 560 million, 113.7 s

The unsat answers far from a routable width take 2 to 8 s, and the calls
near it take up to 2 min. The expected 20 s for an 18-device cell and 2 min
for a 28-device one are not met (brief:part:routing).

Pictures of the drawn cells are in doc/cells, written from the GDS of the
same build by ``$PYTHON_EXE doc/cells/render.py build/gds/NAME.gds
doc/cells/NAME.png`` (build/cases/gds for a routing case).

.. image:: cells/ex_mux2t_1.png
   :alt: ex_mux2t_1, 7.82 um wide

.. image:: cells/ex_xorxnr2_1.png
   :alt: ex_xorxnr2_1, 11.50 um wide
