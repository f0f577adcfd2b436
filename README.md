# exor-loom

exor-loom is a layout synthesiser for SKY130 standard cells. It is written in Tcl and runs inside Magic 8.3 in batch mode. For each cell it reads the SPICE subcircuit in cells/ and the template dict, folds wide devices, orders the transistors into columns that share diffusion, places them, routes on li1 with met1 only where li1 is blocked, and paints and labels the layout itself. The layout is saved as build/mag/NAME.mag, and the LEF abstract, the GDS and a Magic-extracted netlist with parasitics are written from it by Magic batch scripts.

The library serves carry-save reduction at low supply voltage and the asynchronous control around it. Its anchor is the 4:2 compressor ex_cmp42_1 of Ultra-Low Voltage 4-to-2 Compressors for Near-Vth Computing (section II), built from simultaneous XOR-XNOR blocks and transmission-gate muxes and sized for SKY130. Muller C-elements and a mutual exclusion element serve the handshake around it.

The cells abut sky130_fd_sc_hd in its 2.72 um rows and rely on the kit's tap cell (sky130_fd_sc_hd__tapvpwrvgnd_1) between cells. Double-height cells (5.44 um) share the rows in pairs.

## 1 Set-up

The following tools must be installed on the machine and are not part of the repository: Magic 8.3, the sky130A PDK under `$PDK_ROOT` (default /opt/pdk), tclsh, the solver z3 (Debian's package z3), Python 3 with pytest, ngspice 45, Icarus Verilog, GNU make and the sign-off command `signoff`. .ci/run installs tclsh, make, z3 and pytest where they are missing. On a fresh machine the two commands below are all that is needed.

| Command | Runs |
|---|---|
| `make` | the main job: rebuilds every cell and view into build/ and runs `signoff run signoff/exor-loom.toml` |
| `make test` | the tests: pytest, synthesis of every cell and routing case, the body label check, the own checks, signoff drc on the spacing fault's copy, characterisation and models, sign-off of the library, the proof of the next width of ex_mux2t_1, sign-off of the routing cases, and drc and abutment of the routing case with a high end contact, with each stage's seconds against its line of the CI budget (.ci/run calls it and then prints signoff/pending) |
| `make synthesis` | the library cells and the routing cases synthesised in one pool of JOBS processes, as `make test` runs them |
| `make check` | the own checks of every cell (device sizes, cut redundancy, spacing margins and drawn diffusion breaks), with their reports in reports/ |
| `make check-case CASE=NAME` | one routing case synthesised into build/check and held to the same checks, as the faults of tests/faults run it |
| `make lib` | Liberty at tt_025C_1v80 and ss_100C_1v60 into build/lib, from ngspice 45 runs on the netlists that `signoff extract` writes, with the count of transients and the seconds of each cell and corner |
| `make models` | build/verilog/NAME.v, the behaviour of cells/NAME.v with a specify block from the typical Liberty file |
| `make release-views` | copies build/lef, build/lib and build/verilog into the committed lef/, lib/ and verilog/ |

Only a last line of `SIGNOFF PASS` from signoff means that the library is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending, which holds one row with its reason for each open item. `make signoff` fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`. The routing cases are judged by `make signoff-cases` with `--only drc,lvs,lef,logic`, whose verdict is `SIGNOFF PARTIAL` because the other checks are left out on purpose.

Each cell is routed exactly: every placement tried is a satisfiability problem solved by one z3 process with one thread, a fixed seed and the rlimit of the template, and a problem that ends unknown is kept in build/run/NAME/. Every via takes two mcons: the router can offer one only where the placement's fixed shapes or the cell edge close every form of the second, listed with its blockers in build/cuts/NAME.cuts for the cut check, but the template offers none, because with them case_fa28 did not route (section 4.2 of the datasheet). Gate contacts take one licon, because the width search did not route the library with two wherever a second fits (section 4.1 of the datasheet). A cell whose synthesis fails is reported and does not stop the other cells, and its log is build/log/NAME.synth.log. Built views stay in build/. `make release-views` copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, and no other target writes there. Signoff compares the committed views with the rebuilt ones.

## 2 Folders

The folders of the repository are listed in the table below.

| Folder | Holds |
|---|---|
| template/ | the template dict |
| cells/ | one SPICE subcircuit and one Verilog behaviour per cell |
| loom/ | the synthesiser and the views scripts |
| char/ | the characteriser and the specify writer |
| checks/ | the project's own checks |
| benches/ | ngspice testbenches for the specification rows of signoff |
| block/ | the routed block's Verilog, constraints and flow settings |
| lef/, lib/, verilog/ | committed views |
| reports/ | short committed reports |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest files, with tests/cases, tests/fixtures and tests/faults |
| doc/ | the datasheet and the design review table |

## 3 Status

The row geometry follows the kit's own cells, with finger limits of 0.63 um (nfet) and 0.985 um (pfet) and columns compacted on the 0.005 um grid. Routing is exact, by z3, on a grid of li1, met1 and poly, with one z3 process for each placement. Gate contacts are offered at the kit's height, on a ladder of heights above it with a psdm notch or below it, beside the gate on a poly stub, or shared by two columns of one gate net through a poly join. A via takes two mcons, because the single mcon that the router can offer where the placement's fixed shapes or the cell edge close every form of the second is switched off in the template (section 4.2 of the datasheet). Gate contacts take one licon: the router and the cut check also serve two licons wherever a second fits (the template's gate_cuts 2), but with that rule the width search did not route ex_xorxnr2_1 within its calls (section 4.1 of the datasheet). ex_mux2t_1 (7.36 um, from the run of .ci/run at 76848b1) and ex_xorxnr2_1 (11.50 um, from `make cells` at fc07fd3) are drawn and pass drc, abutment, lvs, pex, lef, original and logic of signoff at both corners, and their LEFs are released. They miss the area goals of the specification: `make prove` decides the goal width of ex_mux2t_1, one site past its tight compaction, unroutable on every placement of that width, and the goal width of ex_xorxnr2_1 is below its tight compaction. The routing cases keep the widths that they had before this repair (1.63 times the kit's at the median, where 1.15 was asked). The fourteen routing cases, case_fa28 at 14.26 um among them, routed in the two-core run of .ci/run at 81a1252 and passed drc, lvs, lef and logic at both corners on its build, and case_nand2hc, with a high gate contact on its end column, passes drc and abutment beside the kit's tap cell, inv_1 and nand2_1 (`make signoff-h1`). The widths, the solver's counts, the synthesis times by step and the comparison with the search before the cut rule by the geometry are given in section 4 of the datasheet. On two cores .ci/run passes in 1518 s, within the specification's 60 minutes, but its synthesis line takes 1266 s against a budget of 960 s, and that shortfall stands in signoff/pending (run at 81a1252, section 4.6 of the datasheet). Both first cells are characterised at tt_025C_1v80 and ss_100C_1v60 by char/, which runs ngspice on the netlists that `signoff extract` writes, and their Liberty files in lib/ and Verilog models with specify blocks in verilog/ are released; signoff's logic, liberty, arcs and rebuilt checks pass for both cells at both corners. The method, the counts and the figures are given in section 5 of the datasheet.

The invariants that signoff does not check are the project's own (`make check`): device sizes against the template's limits in the schematic and the extraction, the cuts of every connection against the cut rule, every spacing of the template's table against its rule plus margin on each cell alone and abutted to itself and to kit cells, and the drawn diffusion breaks of each network of up to eight devices against an exhaustive search. Their three faults (a second cut dropped, a network's order reversed, li1 compacted to the bare rule) are [[fault]] entries that signoff's faults check runs. Section 6 of the datasheet gives their results.

The Verilog model of the compressor, cells/ex_cmp42_1.v, meets equations (1) to (3) of the compressor paper in their mux form and the sum identity on all 32 input vectors under Icarus Verilog (tests/test_cmp42_model.py), where a model with equation (3) as printed misses 20 of them. Its 70-transistor schematic, cells/ex_cmp42_1.spice, settles to the same outputs on all 32 vectors in ngspice at tt_025C_1v80 (tests/test_cmp42_schematic.py). The cell itself is not drawn yet. `make compare42` runs benches/compare42.sp, the comparison with two sky130_fd_sc_hd__fa_1 in series, on the schematics of both by `signoff sim`; section 7 of the datasheet gives its figures.

Every open item stands in signoff/pending with its reason, beside the parts, cells, benches and faults that are not built yet.
