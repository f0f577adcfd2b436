=======================
exor-loom design review
=======================

The plan of exor-loom went through a design review before any layout was
drawn. Every finding changed the plan, and no requirement was eased. This
table keeps each finding with the test or run that covers it, so that a
finding stays closed once its part is built. A finding that is not covered
yet stands in signoff/pending under the key given.

1 Findings
==========

The findings of the design review are listed in the table below. Severity is
high where a gate cannot pass or a check cannot fail, and medium otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 33 27

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - The combined models have no bin below W = 0.42 um, so a narrower
       finger passes DRC and LVS and then stops every simulation.
     - high
     - The least finger is 0.42 um for both device types. The reader rejects
       a narrower device, and folding stops and names the device where W/n
       would fall below 0.42 um.
     - tests/tcl/test_reader.tcl and tests/tcl/test_fold.tcl (W = 0.415 um
       is rejected, 0.42 um is accepted, and W = 0.70 um at a 0.65 um limit
       stops).
   * - R2
     - An exhaustive break search over every flip of eight columns takes
       hours.
     - high
     - Column orders and pairings are enumerated, and a two-state pass along
       each row finds the best flips exactly.
     - tests/tcl/test_order.tcl checks the synthesiser's two-state pass
       against full flip enumeration on up to five columns, and
       tests/tcl/test_breaks.tcl the break check's own pass on every
       pairing and order of hand-made and fixed-seed five-column networks.
       checks/breaks.tcl (``make check``) searches networks of up to eight
       devices in full and lists larger ones as not searched.
   * - R3
     - A best-flip count cannot see a reversed column order.
     - medium
     - The break check counts breaks as drawn in build/mag, and the reversed
       order fault targets a network with a series stack.
     - checks/breaks.tcl counts breaks as drawn, and tests
       breaks-drawn-nand2-old and breaks-run-nand2-old show a NAND2 drawn in
       the reversed order with its old flips failing with 1 break against a
       least of 0. The fault order_reversed (tests/faults) reverses
       case_nand2's pull-down stack in the synthesiser, and signoff's
       faults check sees ``make check-case`` fail on the drawn count.
   * - R4
     - The solver's step and the netlist order decide an exact tie of the
       mutex.
     - high
     - Exclusion is judged at every separation. Resolution time is judged
       at 10 ps over mismatch samples, and the tie as a yield of a
       resolved-within-10-ns flag.
     - Not covered yet. The mutex bench under the mutex specification rows
       of signoff (brief:proof:mutex_bench).
   * - R5
     - At 0.6 V the cold corner is the slow one, and a fixed slew index is
       far too short there.
     - medium
     - The next release characterises at ss, -40 C and 0.6 V, with a hot ss
       run for leakage, and takes each corner's index from an FO4 stage
       measured at that corner.
     - Not covered yet. The next release (brief:release:slow_0v60).
   * - R6
     - Pairing by common gate costs the buffered transmission-gate mux a
       break that a checker starting from the same columns cannot see.
     - high
     - Withdrawn by G3. Split columns do not fit the row, so columns pair
       by common gate only and the mux keeps one break.
     - tests/tcl/test_order.tcl (the mux's large network has 1 break, and
       a full enumeration of common-gate pairings, column orders and
       flips written in the test agrees that 1 is the least).
   * - R7
     - A build that writes the committed views in place leaves
       [[rebuilt]] comparing a file with itself.
     - high
     - Every view is built into build/. Only ``make release-views`` copies
       them into lef/, lib/ and verilog/, and [[rebuilt]] compares lef/
       with build/lef.
     - tests/test_views_apart.py (no recipe outside release-views writes
       lef/, lib/ or verilog/, and planted Makefiles that do are caught).
       The [[rebuilt]] entry of signoff compares lef/ with build/lef once
       a LEF is released.
   * - R8
     - ex_c2_1 has no arc for Q rising when RESET_B is released with A and
       B high.
     - medium
     - The arcs of each sequential cell are found by walking its
       statetable, so every single-input change that moves an output has
       an arc.
     - Not covered yet. Characterisation and the arcs check of signoff on
       the C-elements (brief:view:liberty, brief:cell:ex_c2_1).
   * - R9
     - The margin check flags spacings at the rule inside kit cells.
     - medium
     - Only pairs with at least one exor-loom shape are judged, and
       kit-to-own pairs only across the junction.
     - checks/margins.py (``make check``) judges a pair only where an
       exor-loom shape stands at its nearest points. Its tests hold a kit
       li1 pair at the bare rule inside an abutted kit cell unreported and
       report an own-kit pair at the bare rule across the junction
       (tests/test_margins.py).
   * - R10
     - The first block needs ex_mutex2_1, which is drawn later.
     - medium
     - The block is built in stages. The first stage has no arbiter, and
       arbitration joins when ex_mutex2_1 is drawn.
     - Not covered yet. The routed block (brief:proof:routed_block).
   * - R11
     - Characterisation of the compressor overruns its CI stage.
     - high
     - Side states are searched at the middle grid point only, one ngspice
       process runs each input pin, and the library is capped at 3,000
       transients for two corners.
     - Partly. ``make lib`` runs one ngspice process for each input pin
       and corner, searches the side states as the finding asks (tests
       char-search-1 and char-search-2), stops a pin at its count (test
       char-limit-1) and prints the count and time of each cell and corner
       in every CI log. The compressor, whose count the finding is about, is
       not drawn yet (brief:cell:ex_cmp42_1).
   * - R12
     - Two cuts rarely fit at one-site pitch, so a check on the drawn
       overlap cannot fail.
     - medium
     - The template states the two-cut rule by device width and column
       pitch, and the cut check judges from those.
     - checks/cuts.py (``make check``) takes the finger width from the
       gates beside each contact and the space beside its cuts from the
       drawn diffusion, never the contact's overlap, and lists every
       single-cut site with its reason in reports/cuts.txt. Its tests hold
       one cut at 0.585, 0.59 and 0.595 um and refuse it at 0.60 um, and
       with 0.04 um beside the cuts hold it at 0.635 um and refuse it at
       0.64 um (tests/test_cuts.py).

2 Review of the row geometry
============================

The row was revised to the kit's own geometry after the first layouts
showed fingers of 0.45 um (nfet) and 0.47 um (pfet). The findings of that
review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 33 27

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - G1
     - Poly end caps break poly.2 across mirrored rows when the nfet
       diffusion starts at 0.225 um.
     - high
     - nfet diffusion from 0.245 um and pfet diffusion to 2.475 um, so
       poly ends 0.115 um from each edge. Finger limits 0.63 and 0.985 um.
     - tests/tcl/test_layout.tcl (each height at its rule passes, and
       0.005 um past it the row check names the rule).
   * - G2
     - Two cuts do not fit on a 0.63 um nfet strap on a signal net at
       0.45 um pitch.
     - high
     - Signal-net nfet straps with two cuts are 0.33 um wide, and
       compaction keeps li.3 between straps one gate apart.
     - tests/tcl/test_layout.tcl (strap tests at 0.595, 0.60 and
       0.63 um, and test cuts-rule-1 at 0.595, 0.60, 0.635 and 0.64 um).
       The cut check (checks/cuts.py) holds the drawn cells to the same
       rule.
   * - G3
     - A split transmission-gate column does not fit the row.
     - high
     - Split columns are dropped and columns pair by common gate only.
     - tests/tcl/test_order.tcl (common-gate pairing of the buffered mux
       against full enumeration).
   * - G4
     - licon.9 keeps no margin at the kit's psdm edge.
     - medium
     - psdm starts at 1.365 um.
     - The abutment probe of section 3 of the datasheet, and the drc
       runs of signoff on the routing cases (make signoff-cases).
   * - G5
     - Two-cut vias do not fit on nfet junctions.
     - medium
     - Vias land on pfet straps where the net allows.
     - Every via carries two mcons, side by side along its track or
       stacked along a strap: tests routing-via-1 to routing-via-3 and
       routing-mcon-1 to routing-mcon-3 in tests/tcl/test_layout.tcl.
       Partly. An nfet-side via is not counted as a junction widening,
       because the exact router places vias wherever the problem allows
       and the width search adds whole sites (brief:part:routing).

3 Review of the routing resources and the exact router
======================================================

The router became exact after a satisfiability probe showed that the
negotiated router missed routings that exist. The findings of the review
of the routing resources and of the exact router are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 33 27

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - H1
     - A psdm notch can leave a strip narrower than psd.1, and two vias of
       one net on neighbouring tracks have mcons closer than ct.2.
     - high
     - Notches keep 0.39 um of psdm to the cell edge and to any other
       notch. Rules that tie two choices of one net are clauses too.
     - Two vias whose mcons come closer than ct.2 plus its margin are
       excluded whichever nets own them (tests routing-mcon-1 to
       routing-mcon-3). A notch 0.39 um from either cell edge is offered
       and one 0.385 um from it is not (test contacts-psd1-1), two notches
       0.39 um apart or merged stand and 0.385 um apart do not
       (contacts-psd2-1), and no notched licon of a placement stands within
       0.595 um of an edge (contacts-sites-1). case_nand2hc, whose end
       column has a contact above the kit's height, passes signoff's drc
       and abutment beside the kit's tap cell, inv_1 and nand2_1 in every
       flip (``make signoff-h1``, run of commit ca12106 named in section
       4.1 of the datasheet).
   * - H2
     - Splitting a cell turns an incomplete search into a proof.
     - high
     - Only a whole problem that ends unknown is split, and a split search
       that ends without a routing ends unknown.
     - Not covered yet. No cell is split. A call that ends unknown at its
       rlimit is reported as unknown, moves the search on as an unsat one
       does and never counts as unsat (tests routing-rlimit-1 and
       search-tight-2), and the split is not built (brief:part:routing).
   * - H3
     - The synthesis stage did not fit its budget.
     - high
     - Per-cell solver counts in the template, and problem sizes measured
       before the compressor is drawn.
     - Partly. Problem sizes, rlimit counts and times of case_mux2t,
       case_xorxnr2 and case_fa28 are in section 4.5 of the datasheet, from
       the run named there. The synthesis times exceed the expectations
       (brief:part:routing).
   * - H4
     - One unsat placement was to be reported as a proved width.
     - medium
     - A width is proved unroutable only when every placement of that
       width was decided unsat. Otherwise the single placement is
       reported.
     - tests search-proof-1 and search-proof-2 (the width search reports
       an unsat placement as that placement only, also where it is the
       only placement of its width, because only ``make prove`` claims a
       width). The width one site past a compaction is proved only when
       each of its placements is unsat at the full rlimit and no placement
       with two sites has that width (tests prove-next-1 to prove-next-4;
       ``make prove`` on ex_mux2t_1, section 4.4 of the datasheet).
   * - H5
     - The cut threshold of 0.59 um leaves out licon.2's margin.
     - medium
     - Two cuts are asked for wherever they fit with the margins: from
       0.60 um with 0.06 um of diffusion beside the cuts and from 0.64 um
       with 0.04 um.
     - tests cuts-rule-1 (0.595, 0.60, 0.635 and 0.64 um with 0.06 and
       0.04 um beside) and strap-2 and strap-3. Each cell's single-cut
       contacts are printed with their reason by make cells.

4 Review of the cuts, the search and the budgets
================================================

The third review covered the cut rule chosen by the geometry, the search by
count, the tap columns of the block and the budgets. Its findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 33 27

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - J1
     - A single cut could be justified by shapes that the solver placed
       itself.
     - high
     - A single cut is offered only where the placement's fixed shapes or
       the cell edge close every form of its second cut.
     - Partly. tests routing-single-1 (a single mcon where fixed straps and
       the rail close every form), routing-single-2 (a strap 0.005 um past
       li.3 plus its margin leaves the form open, across and along the
       track), routing-single-3 (another net's shapes that the router
       places never justify one), contacts-two-1 and contacts-two-3 (with
       gate_cuts 2, a gate contact with room for a second licon along or
       across the gate gets two), contacts-two-2 (one licon only where
       each form is closed) and contacts-two-4 (the contact's own net never
       closes a form). Every single cut of a cell is printed with its
       blockers by ``make cells`` and written to build/cuts for the cut
       check. The template asks one licon of a gate contact, because with
       two the width search did not route ex_xorxnr2_1, and offers no
       single mcon, because with them case_fa28 did not route (sections
       4.1 and 4.2 of the datasheet, brief:part:routing).
   * - J2
     - The cut check took the drawn pitch as a reason.
     - high
     - Diffusion contacts are judged from the device's width at the
       template's pitch, and a single cut's named blocker is found in the
       drawn layout.
     - tests of tests/test_cuts.py: a signal nfet of 0.63 um drawn at
       0.45 um pitch with one licon fails, a single cut whose named
       blocker is absent or stands past its rule fails, and a garbled or
       missing list fails. ``make check`` holds every cell and routing
       case of ``make check-case`` to its list.
   * - J3
     - The budget did not close.
     - high
     - Every stage has its own line of the budget, the transient cap is
       3,000, a line over its budget stands in signoff/pending, and one
       z3 process serves a placement with incremental calls.
     - ``make test`` prints each stage's seconds against its line of the
       budget, and .ci/run passes the set-up's seconds to it; test
       char-limit-2 (the library at 3,000 transients and one past it).
       The measured lines are in section 4.6 of the datasheet.
   * - J4
     - Double-height cells wider than 13.34 um do not fit between the
       kit's taps.
     - high
     - The block's taps stand in aligned columns 27.6 um apart, and
       synthesis fails a double-height cell wider than 27.14 um.
     - Not covered yet. The double-height row is not built
       (brief:part:double_height).
   * - J5
     - The split could neither learn from a failure nor stop.
     - medium
     - Candidate gaps are screened against fixed shapes, sub-networks are
       routed with the crossing positions as assumptions, and only unsat
       cores are excluded.
     - Not covered yet. The split is not built (brief:part:routing).

5 Mutex bench cases
===================

Two more cases concern the mutex bench. They are listed in the table below
with the fix suggested for each. They stand in signoff/pending under
brief:proof:mutex_balance_point (M1) and brief:proof:mutex_both_orders
(M2).

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Id
     - Case
     - Suggested fix
     - Status
   * - M1
     - The exclusion bench runs fixed separations, so it can step over the
       separation at which the drawn mutex is metastable.
     - Bisect the separation to find the metastable point and judge
       exclusion there.
     - Not built yet. The mutex is drawn in a later part.
   * - M2
     - The 10 ps resolution case drives the requests in one order only.
     - Run the case with each request first.
     - Not built yet. The mutex is drawn in a later part.

6 Findings on the released views
================================

A finding raised on the released views after the reviews is listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 33 27

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - D1
     - Leakage is inflated by ngspice's default gmin current, and the
       datasheet's figures came from an earlier build.
     - medium
     - The datasheet calls leakage an upper bound and reads its figures
       from lib/.
     - Datasheet, sections 5.1 and 5.3.
