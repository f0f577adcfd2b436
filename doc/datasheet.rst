======================
exor-loom cell library
======================

exor-loom cells sit in the 2.72 um rows of sky130_fd_sc_hd and are drawn by
the synthesiser in loom/ from the subcircuits in cells/. The row is drawn
like the kit's own cells. The nfets stand on the bottom of their row and the
pfets hang from the top of theirs, and columns are compacted on the 0.005 um
grid with only the cell width rounded to whole sites. The router places the
gate contacts in the band between the rows, at the kit's height or above or
below it where the fingers beside it are narrow, and may join two
neighbouring columns of one gate net by poly.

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
   * - gate licon at the kit's height
     - 1.075 to 1.245
     - npc 0.975 to 1.345 um as in the kit, other heights in section 4.1
   * - gate pad poly and li1
     - 0.995 to 1.325
     - licon.8a and li.5 end enclosures of 0.08 um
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
their centres for poly.2, so the contacts of two neighbouring columns at
0.45 um take different heights, or one of them stands beside its column.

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

Each cell is routed exactly on a grid of li1, met1 and poly by the solver z3
(Debian's package z3, 4.13.3 on this machine). A placement's routing is a
satisfiability problem that one z3 process reads through a pipe and solves
with one thread, a fixed seed and z3's resource limit (rlimit). A problem
that ends unknown is written into the cell's run folder (build/run/NAME,
or build/cases/run/NAME for a routing case). The values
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
     - z3's full resource count for one call, used by ``make prove``
   * - search rlimit
     - 600,000,000
     - z3's resource count for a growing call of the width search
   * - improve
     - 1 call at 10,000,000
     - calls after a routed answer that ask for fewer single cuts or
       less met1, at their own resource count
   * - narrow rlimit
     - 100,000,000
     - z3's resource count for a call on the tight placement or on a
       placement narrower than one already routed
   * - narrow calls
     - 6
     - the most calls on placements narrower than one already routed
   * - growth contacts
     - pads
     - one gate contact on each column of a growing placement, at the pad
       that the reserving compaction keeps room for
   * - narrow contacts
     - ladder
     - every gate contact site of section 4.1, on the tight placement and
       on narrower placements where the pads do not route
   * - calls
     - 64
     - calls of the solver for one cell, over every placement tried
   * - sites
     - 32
     - the most sites that the width search adds to the compacted placement
   * - tight calls
     - 32
     - the most growing calls of the tight placement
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
     - a node height closer than this to a kept one is dropped
   * - contact step
     - 0.09 um
     - licon heights offered above and below the kit's height
   * - stub reach
     - 0.25 um
     - how far beside its gate a gate contact may stand
   * - jog
     - 0.04 um
     - steps of a contact beside its gate between grid lines
   * - join length
     - 1.0 um
     - the longest poly join of two columns (about 320 ohm at 48 ohm per
       square and 0.15 um wide)

4.1 Gate contacts, poly and li1
-------------------------------

Where every contact site is offered (section 4.3), the router chooses every
gate contact. A column's contact may stand at the kit's height, on a ladder of licon heights 0.09 um apart above and below it,
and beside its gate within 0.25 um on a poly stub, at every grid line and
every 0.04 um step between them. Its li1 pad runs along the gate (0.17 by
0.33 um) or across it (0.33 by 0.17 um), with li.5's end enclosure either
way. The ladder ends at the lowest and highest licons that a least finger of
0.42 um allows. A column takes at most one contact, and two neighbouring
columns of one gate net may be joined by a poly strap 0.15 um wide across
the band at any height of the ladder, so that one contact serves both. Poly
in the band carries gate nets only and never crosses another column. li1
runs over the diffusions wherever the straps leave room, and every strap
spans only its cuts, except that a supply strap runs into its rail.

The cut rule asks two licons of a gate contact wherever a second one fits
beside the first, and one only where fixed shapes close every place of the
second. The router serves that rule where the template's cut rule sets
gate_cuts to 2: a site then takes two licons, 0.35 um apart along the gate
or across it, with its poly pad, li1 pad, npc and notch drawn over both,
and offers a single licon only where every form of the second one, at +x,
-x, +y and -y, breaks a rule of the table below against a fixed shape of
the placement (diffusion, a strap, a gate or a fixed pad) or the cell edge.
A form is judged with the least enclosures that any two-licon contact
there must have: poly by licon.8's 0.05 um on every side, li1 over the cuts
alone, npc by its 0.10 um and a psdm notch by licon.9 where the pair
reaches the psdm edge. Shapes that the router places, and poly of the
contact's own net, never close a form. A pad of the reserving compaction
keeps one licon where the placement and the other pads close every form,
takes the first pair that fits otherwise, and is left to the router at
the kit's height where none fits.

The template sets gate_cuts to 1, so that every gate contact is drawn with
one licon and the cut check asks one, because with two the width search
did not route the library. In ``make cells`` at eeeed7c, ex_xorxnr2_1 was
unsat on every tight placement up to 12.42 um and unknown at the search
rlimit from 13.34 to 21.62 um, and its reserving placements the same from
12.88 um, until its 64 calls were spent. In ``make cases`` at 0814b76,
case_xor2 was drawn at 11.04 um and case_xnor2 at 10.58 um against 9.20 um
with one licon, case_mux2t at 7.82 um against 7.36 um, and the small cases
one site wider, because at the finger limits the band takes each pair
across the gate and a net that crosses the band needs 0.53 um of li1
between two pads. The shortfall stands in signoff/pending
(brief:part:routing).

A contact above the kit's height gets a psdm notch that reaches licon.9
plus its margin past the licon on three sides (0.41 um wide). npc encloses
every gate licon by 0.10 um, and beyond the kit's npc strip a contact's npc
is drawn from the strip to the enclosure. The limits that a site must keep
from the fixed shapes of the placement are listed in the table below, each
derived in template/sky130_hd.tcl from its rule and margin. A site that
breaks one is not offered.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Limit
     - Value (um)
     - Rule
   * - gate licon to any diffusion
     - 0.20
     - licon.14 (0.19) plus margin
   * - gate licon to pfet diffusion
     - 0.245
     - licon.9 (0.235) plus margin
   * - gate licon to diffusion licon
     - 0.18
     - licon.2 (0.17) plus margin
   * - pad poly to diffusion
     - 0.085
     - poly.4 (0.075) plus margin
   * - pad poly to another net's gate
     - 0.22
     - poly.2 (0.21) plus margin
   * - pad poly to the cell edge
     - 0.11
     - half of poly.2 plus margin
   * - npc to a gate
     - 0.10
     - npc.4 (0.09) plus margin
   * - npc to a diffusion licon
     - 0.10
     - licon.4 (0.09) plus margin
   * - npc to the cell edge
     - 0.145
     - half of npc.2 plus margin
   * - psdm notch to the cell edge
     - 0.39
     - psd.1 (0.38) plus margin, so no notched licon centre stands within
       0.595 um of the edge
   * - pfet diffusion to a notch
     - 0.125
     - psd.5a
   * - lowest gate licon
     - 0.865
     - licon.14 above a least nfet finger
   * - highest gate licon
     - 1.81
     - psd.5a and licon.9 below a least pfet finger

Two sites are never drawn together, whichever nets own them, where their
licons come closer than 0.18 um (licon.2), their notches leave psdm
narrower than 0.39 um between them without merging (psd.2), their npc
leaves a gap under 0.28 um (npc.2) whose fill would come within 0.10 um of
a gate or a diffusion licon, or poly of one net leaves a gap under 0.22 um
without touching. ``tests/tcl/test_contacts.tcl`` judges every limit of
the table and each of these pairs 0.005 um past its rule and at it, except
the lowest and highest licon, whose derivation it checks with least
fingers of 0.42 and 0.50 um. Notches
are written into the psdm mask hints as the strip less the notches, and
the npc of the contacts with its fills into the npc mask hints.

The routing case case_nand2hc (a NAND2 with least pfets) draws a contact
above the kit's height on its end column. ``make signoff-h1`` checks that
the end licon stands above the kit's licon with ``tests/tcl/end_contact.tcl``
and runs ``signoff run signoff/h1.toml --only drc,abutment``, which sets
``library.abuts`` to sky130_fd_sc_hd__tapvpwrvgnd_1,
sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1, so that the notch
meets each of them in every flip. On the build of commit ca12106 the end
licon stands at x = 0.69 um and y = 1.59 um, 0.69 um from the cell edge,
and drc and abutment passed, the latter on 15 junctions in 8 rows.

4.2 Grid and problem
--------------------

The vertical grid lines are the gates, the pads that the reserving
compaction kept room for, the diffusion contacts and the pin grid, with a
line midway between two lines that leave room for an li1 wire between them.
Where gate contacts are fixed on the pads, a pin grid line closer than
0.05 um to another line is dropped, as in the router before this one,
because every line kept makes the unsat answers slower. Where every contact
site is offered, every pin grid line is kept, so that every pin bar has
nodes of its own. The node heights are the met1 tracks (y = 0.17 + 0.34 j um
between the rails), the terminal centres, the kit's gate contact centre and
the pin heights, with a ladder of 0.175 um between them, so that two li1
wires of different nets two rungs apart keep li.3 plus its margin. A height
closer than 0.05 um to one kept before it is dropped, because no two nets
can use both.

An item is a piece of wire that one net may own: an li1 step between two
neighbouring nodes, a met1 step along a track, a via at a track node, a
gate contact site from its gate's poly node to the li1 node inside its pad,
or a poly join between two gates' poly nodes. Where the contacts are fixed
on the pads, each pad's li1 is a fixed shape and its gate's terminal, and
no sites or joins are offered. A via carries two mcons 0.37 um apart,
side by side along its track or stacked across it. A single mcon, with the
met1 of the kit's L1M1_PR via (0.29 by 0.23 um), is offered to a net at a
track node only where every form of the second mcon, 0.37 um away at +x,
-x, +y and -y, breaks ct.2 against a rail's mcon, m1.2 against a rail or
the cell edge, or li.3 against a strap, a pad, a rail or the edge, judged
with met1 by m1.4's 0.03 um round both cuts and li1 over the cuts. A fixed
shape of the net itself never closes a form. The template's cut rule
offers no single mcon (single_mcons 0), because with them offered the
placement of case_fa28 that routes at 14.26 um without them, and every
wider one up to 15.18 um, ended unknown at the full rlimit (probe runs at
fc07fd3), so every via is drawn with two. ``make cells`` prints every
single mcon and single gate licon with the blocker and rule that close each
form, and writes them to build/cuts/NAME.cuts, against which the cut check
holds the drawn cell. A gate
net's terminals are the poly nodes of its gates, and its other terminals
are li1 straps. An item that comes within a spacing of another net's fixed
shape (straps, rails and their mcons) is closed to that net. The problem
holds the following clauses.

* An item is owned by at most one net, and a site or join only by its
  gate's net.
* A column takes at most one gate contact.
* Two items that come closer than a spacing of the table plus its margin,
  judged corner to corner on every layer that they draw, are never owned by
  two nets.
* Two vias whose mcons come closer than ct.2 plus its margin are never both
  drawn, whichever nets own them, so two vias of one net on neighbouring
  tracks are excluded too. The pairs of sites of section 4.1 are excluded
  the same way.
* Each net has one commodity for each terminal but the first: a set of
  items in which every node has 0 or 2 items and the two terminals 1 each,
  so it holds a path between them. An item is owned by a net exactly when
  one of the net's commodities uses it.
* Each commodity stays within its window, the x-span of its two ends
  widened by 0.92 um. Unsat therefore means that no routing exists on this
  grid within the windows.
* A pin bar that crowds a fixed shape of another net is never chosen.
* Each signal port ends on exactly one of its 40 nearest pin bars (an li1
  bar over two access points of the pin grid, within four pin pitches of
  the port's terminals), reached by a commodity of its own. A chosen bar
  keeps li.3 from other nets. Its access landing, the met1 of the kit's
  L1M1_PR via on a horizontal track (0.29 by 0.23 um), keeps m1.2 from
  every met1 of the cell, its own net's included, because LEF writes the
  cell's own met1 as obstruction, and its mcon keeps ct.2 from every via.
  A landing of that shape blocks only its own track.

Where one of two items that crowd each other is owned by a net, the other
is unused or owned by the same net. The clauses say this from the side of
the pair with fewer possible owners only, because an owner of the other
side makes it used and at most one net owns it, which halves the spacing
clauses against writing it from both sides.

The declarations and clauses are sent to the placement's z3 process once.
A later call of the placement sends only its new clauses and asks again
with z3's default tactic, which solves the problem afresh: plain
``(check-sat)`` after added clauses hands the problem to z3's incremental
core, which took 123 s against 28 s for the two calls of a placement of
ex_mux2t_1. z3 holds the rlimit to each call and counts from the start of
the process, so a call's count is its difference from the call before.
Each call's line gives the seconds of building the clauses in Tcl, of
writing them (which includes z3 reading them), of solving and of reading
the answer back.

A sat answer is read back into shapes, and items that a commodity left
apart from the net's terminals are dropped. Two shapes of one net closer
than the spacing are joined by a fill. A fill that crowds another net's
shape or a pin's access landing is ruled out by a clause over the items
that drew it, and the solver is called again. A clean answer is followed
by one call at the improve rlimit that asks for at most as many single
cuts and met1 steps and fewer of one of them. Its answer is kept where it
is sat and its fills are clean, with no claim that it is the least. A met1 fill across a common
span narrower than m1.1 (two via pads of one net on neighbouring tracks
that overlap by 0.02 um, in case_ha) is widened to 0.14 um about the span's
centre. An li1 fill is not widened, because widened fills opened notches of
their own round after round, so an li1 fill across a span narrower than
li.1 would leave a neck. No clause rules that out, and the drawn cells are
held to it by signoff's drc only. A cell is not split into sub-networks.

4.3 Width search
----------------

Two compactions place the columns. The tight one keeps only the row
pitches, poly.2 between gates and li.3 between straps, and leaves the gate
contacts wholly to the router. The reserving one also keeps room for a gate
pad at the kit's height on every column, jogged by up to 0.2 um, and for an
li1 exit at every signal contact and a corridor for every net that crosses
the band. Its pads are not drawn, and the router chooses the contacts as it
does on the tight one. The tight compaction spreads the room that the
rounding to whole sites leaves over the junctions, half a share at each
cell edge, at no cost in width. The reserving one leaves it at the right
edge, because spread, it left ex_xorxnr2_1 unsat with contacts on the pads
at 11.50 um, where the unspread placement routes (probe runs on this
machine, not kept in the repository).

The tight compacted placement is tried first, with every contact site of
section 4.1. Where it is not routed and has at most six columns (the
template's tight_columns), the tight placement grows with every site
offered, for at most ten calls (tight_calls), because in the runs of
ca12106 the cells of nine to fourteen columns spent their ten tight calls
without a routing. Where it has not routed by then, widths are tried in
increasing order from the reserving compacted placement. Each wider
placement adds one site at the position with the highest demand per site
that it already holds. Two sites a call for cells of eight columns or more
left case_fa28 unknown at the full rlimit on every placement from 14.26 um
to beyond 17 um in .ci/run at 76848b1, and drew ex_xorxnr2_1 at 12.88 um. The demand of a junction between two columns is one and
one more for every signal net whose terminals lie on both sides of it. The
cell's left and right edges are positions too, with a demand of the nets
that have a terminal beyond the end column, because a site there always
widens the cell where compaction may take up one at a junction. A
placement equal to one already tried is passed over.

The search count of a growing call is the full rlimit of 600 million. At
200 million, in ``make cases`` at f74d2e8, case_fa28 ended unknown on
every reserving placement from 14.26 to 22.54 um and was not drawn, where
a call of 434 million had routed it at 14.26 um before, and ex_xorxnr2_1
(``make cells`` at the same commit) ended unknown at 11.96 um and was drawn
at 12.88 um against 11.50 um.

Once a placement routes, each of its added sites is taken away in turn,
lowest demand per site first, and the narrower placement is kept where it
routes (a reserving one with contacts on its pads or, failing that, with
every site), until no site can go or six such calls are spent. These
calls and the lone tight one have the narrow rlimit of 100 million. Every
growing call has the search rlimit of 600 million, and one that ends
unknown there is reported as unknown and adds the next site, as an unsat
one does. An unsat answer decides its single placement on its grid only,
and the search claims no width: only ``make prove`` does, at the full
rlimit. ``make cells`` and ``make cases`` print a line
for every placement tried, with its width, the compaction, the sites added
by position, the contacts offered, the outcome, the calls, the variables
and clauses of the problem, the rlimit count and the solver's seconds.

``make prove``, part of ``make test``, decides the width one site past the
tight compaction of ex_mux2t_1 (loom/prove.tcl). It routes every placement
of the tight compaction with one site added, at either edge or at a
junction, that has that width, with every contact site at the rlimit of
600 million, and reports the width proved unroutable only when each is
unsat and every placement with two sites added is wider, so that the
one-site placements are all the placements of that width. An unknown
answer or a two-site placement of the same width leaves the width
undecided, and the target fails.

4.4 Widths
----------

The widths of the library cells and of the routing cases that the last
runs drew are listed in the table below against the kit cell of the same
function, from the kit's LEF sizes. ex_mux2t_1 and the routing cases of up
to eight devices come from the run of .ci/run on a clean clone of 76848b1
on the 8-core machine of the project, in which ``make synthesis`` ran every
cell and case in one pool of eight Magic processes, one z3 thread a cell.
That run was stopped while case_fa28 was still growing (section 4.6).
ex_xorxnr2_1 comes from ``make cells JOBS=2`` at fc07fd3, the commit after
it, which grows every cell by one site a call. case_ha, case_xorxnr2 and
case_fa28, whose growth that commit changes, are given in section 4.6
with the run that drew them. The routing cases are sized at the finger
limits, except case_nand2hc, and synthesised once each, with no retry.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 50

   * - Cell
     - Devices
     - Drawn (um)
     - Kit cell, width (um)
   * - ex_mux2t_1
     - 12
     - 7.36
     - mux2_1, 4.14
   * - ex_xorxnr2_1
     - 18
     - 11.50
     - xor2_1 plus xnor2_1, 6.44
   * - case_inv
     - 2
     - 1.38
     - inv_1, 1.38
   * - case_nand2
     - 4
     - 1.84
     - nand2_1, 1.38
   * - case_nand2hc
     - 4
     - 1.84
     - nand2_1, 1.38
   * - case_nand3
     - 6
     - 2.30
     - nand3_1, 1.84
   * - case_nor3
     - 6
     - 2.76
     - nor3_1, 1.84
   * - case_aoi22
     - 8
     - 3.68
     - a22oi_1, 2.76
   * - case_oai21
     - 6
     - 3.22
     - o21ai_1, 1.84
   * - case_maj3
     - 12
     - 5.52
     - maj3_1, 3.68
   * - case_xor2
     - 12
     - 9.20
     - xor2_1, 3.22
   * - case_xnor2
     - 12
     - 9.20
     - xnor2_1, 3.22
   * - case_mux2t
     - 12
     - 7.36
     - mux2_1, 4.14

The drawn widths of these cells equal those before the repair, because the
gate contacts keep one licon and a single mcon was offered at no via that
the routings use. ex_mux2t_1 is 1.78 times mux2_1. The lock's goal for
ex_mux2t_1, 5.06 um, is one site past its tight compaction, and ``make
prove`` at f74d2e8 decided each of the seven placements of that width
unsat with every contact site at the full rlimit, so 5.06 um is proved
unroutable on the grid for the cell's column order. The goal of
ex_xorxnr2_1, 6.44 um, lies below its tight compaction of 6.90 um.

4.5 Problem sizes
-----------------

Each call's line of ``make cells`` and ``make cases`` gives the seconds of
building its clauses in Tcl, of writing them to z3 (which includes z3
reading them) and of solving. In the run of .ci/run at 76848b1, the
fourteen calls of case_xorxnr2 took 80.5 s of building, 96.1 s of writing
and 831.6 s of solving, and the 21 calls of ex_mux2t_1 85.3, 84.6 and
344.9 s, so the solver now takes most of the time where the Tcl outside it
took about half before. The problem of case_fa28's tight compacted
placement has 47,208 variables and 497,716 clauses, against 47,208 and
740,483 before, because the spacing clauses are written from one side of
each pair (section 4.2), and it is built in 4.9 s and written in 9.6 s.

4.6 Against the previous search
-------------------------------

The widths, single cuts, calls and synthesis times are compared in the
table below with the router before the repair. The earlier figures are
from ``make cells cases JOBS=8`` at ee00ca8 in a clone of the project, and
the later ones from the run of .ci/run at 76848b1, both on the 8-core
machine of the project; ex_xorxnr2_1's later figures are from ``make
cells`` at fc07fd3. The single cuts are those of the cut check (diffusion
contacts, gate contacts and vias), and each time is the whole synthesis of
the cell with its views.

.. list-table::
   :header-rows: 1
   :widths: 18 18 24 14 26

   * - Cell
     - Width (um), before / after
     - Single cuts, before / after
     - Calls, before / after
     - Time (s), before / after
   * - ex_mux2t_1
     - 7.36 / 7.36
     - 11, 6, 0 / 11, 6, 0
     - 16 / 21
     - 268 / 454
   * - ex_xorxnr2_1
     - 11.50 / 11.50
     - 14, 9, 0 / 14, 9, 0
     - 16 / 17
     - 499 / 555
   * - case_inv
     - 1.38 / 1.38
     - 0, 1, 0 / 0, 1, 0
     - 1 / 1
     - 2 / 3
   * - case_nand2
     - 1.84 / 1.84
     - 0, 2, 0 / 0, 2, 0
     - 1 / 2
     - 3 / 5
   * - case_nand2hc
     - 1.84 / 1.84
     - 3, 2, 0 / 3, 2, 0
     - 1 / 1
     - 5 / 6
   * - case_nand3
     - 2.30 / 2.30
     - 0, 3, 0 / 0, 3, 0
     - 1 / 2
     - 4 / 9
   * - case_nor3
     - 2.76 / 2.76
     - 0, 3, 0 / 0, 3, 0
     - 6 / 9
     - 24 / 46
   * - case_aoi22
     - 3.68 / 3.68
     - 0, 4, 0 / 0, 4, 0
     - 4 / 5
     - 22 / 36
   * - case_oai21
     - 3.22 / 3.22
     - 0, 3, 0 / 0, 3, 0
     - 4 / 5
     - 14 / 18
   * - case_maj3
     - 5.52 / 5.52
     - 5, 6, 0 / 5, 6, 0
     - 12 / 14
     - 189 / 221
   * - case_xor2
     - 9.20 / 9.20
     - 3, 6, 0 / 3, 6, 0
     - 16 / 18
     - 743 / 868
   * - case_xnor2
     - 9.20 / 9.20
     - 3, 6, 0 / 3, 6, 0
     - 16 / 17
     - 1086 / 896
   * - case_mux2t
     - 7.36 / 7.36
     - 11, 6, 0 / 11, 6, 0
     - 16 / 21
     - 473 / 482

The calls take longer than before, because the growing calls have the
full rlimit again and every routed placement gets one improving call, and
the 12-device cases stay at 3 to 15 min against the target of 60 s.
In the run at 76848b1, which added two sites a call to cells of eight
columns or more, case_ha was drawn at 11.50 um in 941 s (981 s before),
case_xorxnr2 at 11.96 um in 1017 s (11.50 um in 1082 s before) and
ex_xorxnr2_1 at 12.88 um in 1146 s, and case_fa28 ended unknown at the
full rlimit on every placement from 14.26 um to beyond 17 um until the run
was stopped after 34 min of its synthesis. Before, case_fa28 was drawn at
14.26 um in 1124 s. At fc07fd3, one site a call, case_fa28 still ended
unknown at 14.26, 14.72 and 15.18 um in a probe run in tclsh, and the
14.26 um placement routed in that probe once no single mcon was offered
(313 s of solving over its three calls), so the template offers none
(section 4.2). In the two-core run of .ci/run below, with one site a call
and no single mcon, case_ha was drawn at 11.50 um in 211 s, case_xorxnr2
at 11.04 um in 331 s and case_fa28 at 14.26 um in 394 s.

The synthesis of the cells and cases is the stage that the CI budget does
not hold. Before the repair, ``make cells cases`` took 27 min on the eight
cores (73 core-minutes). .ci/run on a fresh clone of commit 81a1252, held
to two cores by ``taskset -c 0,1``, passed in 1518 s. Each cell and case
was synthesised on one core, ex_mux2t_1 in 114 s, ex_xorxnr2_1 in 300 s,
the 12-device routing cases in 59 to 322 s, case_xorxnr2 in 331 s and the
fourteen routing cases in 1,788 s together, and the synthesis line was
over its budget. The stages of that run are listed in the table below
against the budget lines that ``make test`` prints, and the synthesis line
stands in signoff/pending (brief:part:routing).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Budget line
     - Stages
     - Seconds on two cores, spent / budget
   * - setup
     - set-up of .ci/run and unit tests
     - 93 / 240
   * - synthesis
     - synthesis and prove
     - 1266 / 960
   * - cases-signoff
     - signoff-cases and signoff-h1
     - 30 / 60
   * - checks
     - labels, check and fault-drc
     - 13 / 120
   * - char
     - lib and models
     - 89 / 900
   * - signoff
     - signoff
     - 27 / 360
   * - total
     - every stage
     - 1518 / 3600

Pictures of the drawn cells are in doc/cells, written from the GDS of the
run at 76848b1, and for ex_xorxnr2_1 of ``make cells`` at fc07fd3, by
``$PYTHON_EXE doc/cells/render.py build/gds/NAME.gds doc/cells/NAME.png``
(build/cases/gds for a routing case). They show psdm and npc as outlines,
so that a notch and the npc around a contact off the kit's height show.
No cell of these builds uses a poly join. case_maj3 shows contacts below and above the kit's
height, and case_nand2hc the high contact on its end column with its psdm
notch.

.. image:: cells/ex_mux2t_1.png
   :alt: ex_mux2t_1, 7.36 um wide

.. image:: cells/ex_xorxnr2_1.png
   :alt: ex_xorxnr2_1, 11.50 um wide

.. image:: cells/case_maj3.png
   :alt: case_maj3, 5.52 um wide, with gate contacts off the kit's height

.. image:: cells/case_nand2hc.png
   :alt: case_nand2hc, 1.84 um wide, with a high contact on its end column

5 Characterisation
==================

The first cells are characterised at the two corners of the specification,
tt_025C_1v80 and ss_100C_1v60, by the Tcl scripts in char/ with ngspice 45
and the combined models of the kit (libs.tech/combined/sky130.lib.spice).
The netlist simulated is the one that ``signoff extract`` writes into
build/extracted, which is also the one that signoff simulates again.
``make lib`` writes build/lib/exor_loom__CORNER.lib and ``make models``
the Verilog models with specify blocks. ``make release-views`` copies both
into lib/ and verilog/.

5.1 Tables and thresholds
-------------------------

Delays are taken at 50% of the supply and slews from 20% to 80%, as in the
kit, and the tables carry the slew of a straight input ramp in that range.
Every table is 5 by 5, over the grid in the table below. The loads are
those of a drive of one and scale with the cell's drive.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - input slew (ns)
     - 0.01, 0.04, 0.15, 0.5, 1.5
   * - output load (pF)
     - 0.0005, 0.002, 0.008, 0.025, 0.08

Each edge of the input is given 2 ns to settle, and 3 ns more for every ns
of ramp and 120 ns for every pF of load. Pin capacitance is the charge that
the input source delivers over its swing, the mean over every transient of
the pin. Leakage is the supply current at the operating point of every input
state, written with its ``when`` condition. The operating point is run at
ngspice's default gmin of 1e-12 S, which adds a conductance across every
junction (about 1.8 pA at each reverse-biased junction at 1.8 V). At both
corners that current can outweigh the devices' own leakage, so the leakage
of the Liberty files and of section 5.3 is an upper bound. Internal energy
is the supply energy of each half of a transient less its leakage and, for
an output that rises, the energy that charges its load, shared among the
outputs that the edge moves. It is the mean over the side states of the
full tables.

5.2 Arcs and side states
------------------------

The arcs follow from each output's function. An input that moves an output
one way in some side states and the other way in others, as every input of
an XOR does, gets one timing group for each sense, as the kit's xor2_1 has.
Each table is that of the slowest side state of its sense, found as
design-review finding R11 gives. The candidate states are run at the middle
grid point and at the two extreme ones, the full table is run for the
state that is slowest at the middle point, and the full table of any other
state that is slower at an extreme point is run as well, the pointwise
greatest of the full tables being written. A state that is alone in its
sense is run in full at once.

One ngspice process in pipe mode loads the models once and runs every
transient of one input pin at one corner, one thread each, in its own
folder under build/char. Another runs the operating points of the cell's
leakage. ``make lib`` runs these workers up to the number of cores at a
time. A worker stops with an error once its pin reaches 400 transients,
and ``make lib`` fails where the library passes 3,000 at both corners. A
failed measurement, an error line of ngspice or a missing value fails the
run, naming the deck.

The specify block of build/verilog/NAME.v gives each path the middle
entries of the cell_rise and cell_fall tables at tt_025C_1v80, the slower
of the two senses where an input has both.

5.3 Figures
-----------

The figures of the first cells are listed in the table below at the middle
grid point (input slew 0.15 ns, load 8 fF). The delay is the slowest of the
cell's arcs and edges, with the input that gives it. Energy is the sum of
the rise and fall entries of an input's internal power at one output, and
leakage the mean over the input states, an upper bound (section 5.1).
The figures are read from the Liberty files in lib/, which ``make lib``
wrote on the build of commit 3bc8afb and which were released at 4ed16b0.
The run of .ci/run on a clean clone of 85e7b40, whose code is that of
3bc8afb, wrote the same Liberty files byte for byte. Its ``make signoff``
gave SIGNOFF OPEN. The twelve checks that passed were drc, abutment, lvs,
pex, lef, original, lock and faults, with logic, liberty, arcs and rebuilt
at both corners. Routed, spec and goals stayed open, and their items are
the rows of signoff/pending under those checks.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 14 14

   * - Cell
     - Corner
     - Slowest delay (ps)
     - Input capacitance (fF)
     - Energy (fJ)
     - Leakage (pW)
   * - ex_mux2t_1
     - tt_025C_1v80
     - 331, A1 to X falling
     - A0 1.81, A1 1.87, S 3.22
     - A0 34.8, A1 35.3, S 39.0
     - 35.4
   * - ex_mux2t_1
     - ss_100C_1v60
     - 525, A1 to X falling
     - A0 1.76, A1 1.83, S 3.15
     - A0 28.4, A1 28.9, S 31.5
     - 43.4
   * - ex_xorxnr2_1
     - tt_025C_1v80
     - 462, B to Y falling
     - A 6.45, B 2.22
     - A 32.9, B 47.8
     - 57.3
   * - ex_xorxnr2_1
     - ss_100C_1v60
     - 755, B to Y falling
     - A 6.36, B 2.17
     - A 26.7, B 39.1
     - 74.3

The B input of ex_xorxnr2_1 passes two inverters and a transmission gate
before an output inverter, and A drives four transmission-gate gates
beside its inverter, which sets the larger capacitance of A and the slower
paths from B.

The counts and times of ``make lib`` in the same run of .ci/run are listed
in the table below. Each time is the sum over the workers of the cell's
input pins, model loading included, and the stage took 35 s with eight
workers at a time. The stage's budget in CI is 3,000 transients and 15
minutes on two cores for ten cells.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Cell
     - Corner
     - Transients
     - ngspice (s)
   * - ex_xorxnr2_1
     - tt_025C_1v80
     - 100
     - 41.7
   * - ex_mux2t_1
     - tt_025C_1v80
     - 106
     - 37.9
   * - ex_xorxnr2_1
     - ss_100C_1v60
     - 100
     - 41.4
   * - ex_mux2t_1
     - ss_100C_1v60
     - 150
     - 47.2

Signoff's arcs check simulates one point of every table again. As a second
means, tests/cases/char/ex_xorxnr2_1_entry.sp, a deck kept apart from the
characteriser with a pulse source and batch measurements, gives 0.2212 ns
for A rising to X rising with B low at 0.15 ns and 8 fF, against the
table's 0.2213 ns in the same run of .ci/run, and ``make lib`` fails where
the two are more than 2% apart.

6 Own checks
============

Four invariants that signoff does not judge are checked by the project's
own scripts, run by ``make check`` on every cell. Each writes its report
into reports/ and fails on a missing or garbled input as on a violation.
The checks are listed in the table below with what they found on the
cells of ``make cells`` at ca12106.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - Judges
     - First cells
   * - checks/sizes.tcl
     - nfet W of 0.36 um under areaid.standardc and 0.42 um elsewhere,
       pfet W of 0.42 um, L of 0.15 um, in the schematic and in the
       extraction
     - every device 0.42 um wide or more and 0.15 um long
   * - checks/cuts.py
     - the cuts of every diffusion contact from its finger width at the
       pitch that the template prescribes, never from the drawn room
       beside its cuts, and of every gate contact and via against the cut
       rule and the single-cut list of the synthesis: each form of a
       single cut must break its named rule against a shape found in the
       layout as what the list names it
     - no connection short; 17 and 23 single-cut sites in ex_mux2t_1 and
       ex_xorxnr2_1, each on a finger under 0.60 um or on a gate contact
   * - checks/margins.py
     - every pair of the spacing table at its rule plus margin, on each
       cell alone, beside itself and its mirror image, and beside the
       kit's tapvpwrvgnd_1, nand2_1 and dfxtp_1, judging only pairs with
       an exor-loom shape
     - no violation in 18 arrangements; several pairs stand exactly at
       rule plus margin
   * - checks/breaks.tcl
     - the drawn diffusion breaks of each network of up to eight devices
       against every common-gate pairing and column order with its best
       flips
     - equal in every searched network; the 12-device network of
       ex_xorxnr2_1 is listed as not searched

Three faults of the synthesiser are planted by signoff's faults check in a
copy of the project, each a patch in tests/faults that ``make check-case``
must then fail on a routing case: the second cut of one two-cut contact
dropped (case_nand2, caught by the cut check), the pull-down stack of
case_nand2 drawn in the reverse order with its old flips (caught by the
break check on the drawn count) and li1 straps compacted to li.3 itself
(case_oai21, caught by the margin check at 0.170 um). ``make fault-drc``
runs signoff drc on the last copy and requires it to pass, so the margin
check sees what the kit's deck does not.

7 Compressor before layout
==========================

ex_cmp42_1 is not drawn yet, because the synthesiser has neither the
double-height row nor the capacity to route a cell of its size. Its
schematic and model are in place, and its comparison with the kit runs on
the schematics.

7.1 Schematic and model
-----------------------

cells/ex_cmp42_1.spice holds 70 transistors. Two simultaneous XOR-XNOR
blocks take X1, X2 and X3, X4 through input inverters and buffers, as
ex_xorxnr2_1 does, and their outputs are restored by inverters. A third
block on those restored outputs gives X1 ^ X2 ^ X3 ^ X4 and its
complement, which select the transmission-gate muxes of SUM and CARRY. The
mux of COUT is selected by X1 ^ X2. Each output is a restoring inverter at
the finger limits, and every input drives gates only.

cells/ex_cmp42_1.v gives equations (1) to (3) of the compressor paper,
equation (3) in its mux form. tests/test_cmp42_model.py runs it under
Icarus Verilog on all 32 input vectors against the equations and against
X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT). A model with equation (3)
as printed misses 20 of the 32 vectors and fails the test.
tests/test_cmp42_schematic.py holds the schematic to the same vectors at
the operating point in ngspice at tt_025C_1v80, and the schematic with X1
and X4 swapped at its ports misses on COUT and CARRY.

7.2 Against two full adders
---------------------------

benches/compare42.sp, written by benches/compare42.py, places ex_cmp42_1
beside two sky130_fd_sc_hd__fa_1 in series (the first adds X1, X2 and X3,
the second its sum, X4 and CIN). Every input of both is driven by its own
kit inv_1 from one source, every output is loaded by a kit inv_1, and each
side has its own supply. The run walks the 32 input vectors in Gray order,
5 ns a step, where every step flips SUM, and then applies 64 vectors drawn
with seed 1. The delay is the slowest input-to-SUM delay of the walk at
half the supply, and the energy that of the supply over the drawn vectors.
``make compare42`` runs it by ``signoff sim`` on the schematics, and its
results at commit 3647696 are listed in the table below. They carry no
wiring of either side and are not the specification's comparison, which
needs the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Slowest delay, ours / kit (ps)
     - Delay ratio
     - Energy, ours / kit (fJ)
     - Energy ratio
   * - tt_025C_1v80
     - 360 / 663
     - 0.54
     - 3,591 / 1,697
     - 2.12
   * - ss_100C_1v60
     - 598 / 1,138
     - 0.53
     - 2,796 / 1,307
     - 2.14

The compressor reaches SUM in about half the time of the two adders, whose
SUM path runs through both of them. It takes about twice their energy,
with 70 transistors against their 56, 34 of them in 17 inverters. Both
rows of the specification (at most 1) are stretch rows.
