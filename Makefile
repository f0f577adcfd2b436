# ============================================================================
# Makefile                      Build, tests and sign-off of exor-loom
# ============================================================================

SHELL := bash

PDK_ROOT      ?= /opt/pdk
CELLS          = ex_xorxnr2_1 ex_mux2t_1
CASES          = $(basename $(notdir $(wildcard tests/cases/routing/*.spice)))
JOBS          ?= $(shell nproc)

export PDK_ROOT

.PHONY: all cells cases synthesis prove lib models check check-case checks fault-drc compare42 labels release-views signoff signoff-cases signoff-h1 unit test clean
.NOTPARALLEL:

all: cells labels check lib models signoff

# ----------------------------------------------------------------------------
# Synthesis and views
# ----------------------------------------------------------------------------

# Magic exits 0 after an error in the script, so a cell counts as built only
# when its .mag has been written anew. The synthesiser limits its own work by
# counts of passes and widenings; the time of each cell is printed as a
# benchmark line.
cells:
	@$(MAKE) --no-print-directory synth SOURCE=cells BUILD=build NAMES="$(CELLS)"

# The routing cases are synthesised once each, with no retry, and the share
# that is written is printed. Their drawn checks are judged by signoff-cases.
cases:
	@$(MAKE) --no-print-directory synth SOURCE=tests/cases/routing BUILD=build/cases NAMES="$(CASES)"
	@built=0; for cell in $(CASES); do [ -s build/cases/mag/$$cell.mag ] && built=$$((built + 1)); done; \
	echo "cases: $$built of $(words $(CASES)) routing cases synthesised"

# The library cells and the routing cases in one pool of JOBS processes,
# the cells first, so that a long cell and the cases share the cores
synthesis:
	@mkdir -p build/log build/cases/log
	@{ for cell in $(CELLS); do echo cells build $$cell; done; \
	   for cell in $(CASES); do echo tests/cases/routing build/cases $$cell; done; } \
	    | xargs -P $(JOBS) -L 1 bash loom/synth.sh
	@for cell in $(CELLS); do \
	    if [ -s build/log/$$cell.result ]; then cat build/log/$$cell.result; \
	    else echo "synth: $$cell wrote no result line"; fi; \
	done
	@for cell in $(CASES); do \
	    if [ -s build/cases/log/$$cell.result ]; then cat build/cases/log/$$cell.result; \
	    else echo "synth: $$cell wrote no result line"; fi; \
	done
	@built=0; for cell in $(CASES); do [ -s build/cases/mag/$$cell.mag ] && built=$$((built + 1)); done; \
	echo "cases: $$built of $(words $(CASES)) routing cases synthesised"

# The width one site past the tight compaction of ex_mux2t_1, decided on
# every placement that has it, for the open area goal row of the cell.
# Exits 1 when the width is left undecided.
prove:
	@mkdir -p build/log
	@set -o pipefail; tclsh loom/prove.tcl cells/ex_mux2t_1.spice build/run/prove | tee build/log/prove.txt

# Cells are synthesised in parallel, one Magic process and one thread each,
# up to JOBS at a time, and their result lines are printed in the order of
# NAMES once all have ended.
synth:
	@mkdir -p $(BUILD)/log
	@printf '%s\n' $(NAMES) | xargs -P $(JOBS) -I{} bash loom/synth.sh $(SOURCE) $(BUILD) {}
	@for cell in $(NAMES); do \
	    if [ -s $(BUILD)/log/$$cell.result ]; then cat $(BUILD)/log/$$cell.result; \
	    else echo "synth: $$cell wrote no result line"; fi; \
	done

# ----------------------------------------------------------------------------
# Characterisation and models
# ----------------------------------------------------------------------------

# One ngspice process for each input pin of a cell at a corner, and one for
# its leakage, up to JOBS at a time, on the netlists that signoff extracts.
# The table entry of the separate deck in tests/cases/char is checked
# against the typical Liberty file once it is written.
lib:
	rm -rf build/char build/lib
	signoff extract signoff/exor-loom.toml $(CELLS)
	@set -o pipefail; tclsh char/liberty.tcl jobs | xargs -P $(JOBS) -L 1 tclsh char/pin.tcl
	tclsh char/liberty.tcl write
	tclsh tests/tcl/char_entry.tcl tests/cases/char/ex_xorxnr2_1_entry.sp build/lib/exor_loom__tt_025C_1v80.lib

# Verilog models with specify blocks from the typical Liberty file
models:
	tclsh char/specify.tcl build/lib/exor_loom__tt_025C_1v80.lib "$(CELLS)" build/verilog

# ----------------------------------------------------------------------------
# Compressor study
# ----------------------------------------------------------------------------

# ex_cmp42_1 against two sky130_fd_sc_hd__fa_1 on the schematics of both, at
# each corner. Not part of make test while the compressor has no layout.
compare42:
	mkdir -p build
	python3 benches/compare42.py > build/compare42.sp
	cmp build/compare42.sp benches/compare42.sp
	signoff sim signoff/compare42.toml compare42 --corner tt_025C_1v80 --schematic
	signoff sim signoff/compare42.toml compare42 --corner ss_100C_1v60 --schematic

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

# The invariants that signoff does not check, each with its report. KLayout
# runs under PYTHON_EXE, which must be set.
check:
	mkdir -p reports
	@$(MAKE) --no-print-directory checks SOURCE=cells BUILD=build REPORTS=reports NAMES="$(CELLS)"

# One routing case synthesised into build/check and held to the same
# checks. The faults of the own checks run it on a patched copy.
check-case:
	@test -n "$(CASE)" || { echo "check-case: CASE is not set"; exit 1; }
	rm -rf build/check
	bash loom/synth.sh tests/cases/routing build/check $(CASE)
	@cat build/check/log/$(CASE).result
	@test -s build/check/mag/$(CASE).mag
	@$(MAKE) --no-print-directory checks SOURCE=tests/cases/routing BUILD=build/check REPORTS=build/check NAMES="$(CASE)"

# The four checks on NAMES, from the schematics in SOURCE and the views in
# BUILD, with their reports in REPORTS
checks:
	@test -n "$(PYTHON_EXE)" || { echo "check: PYTHON_EXE is not set"; exit 1; }
	tclsh checks/sizes.tcl $(REPORTS)/sizes.txt $(SOURCE) $(BUILD) $(NAMES)
	$(PYTHON_EXE) checks/cuts.py $(REPORTS)/cuts.txt $(foreach cell,$(NAMES),$(BUILD)/gds/$(cell).gds)
	$(PYTHON_EXE) checks/margins.py $(REPORTS)/margins.txt $(foreach cell,$(NAMES),$(BUILD)/gds/$(cell).gds) \
	    || { grep " < " $(REPORTS)/margins.txt | sort -u; exit 1; }
	tclsh checks/breaks.tcl $(REPORTS)/breaks.txt $(SOURCE) $(BUILD)/mag $(NAMES)

# The spacing fault narrows li1 to the kit rule: the margin check must fail
# on it while signoff drc passes
fault-drc:
	bash tests/faults/spacing_drc.sh

# signoff matches an unlabelled well to VPB or VNB, so the body labels are
# checked here
labels:
	tclsh checks/labels.tcl signoff/pending build/mag $(CELLS)

# ----------------------------------------------------------------------------
# Release of built views
# ----------------------------------------------------------------------------

# The only target that writes lef/, lib/ and verilog/
release-views:
	mkdir -p lef
	cp build/lef/*.lef lef/
	if [ -d build/lib ]; then mkdir -p lib && cp build/lib/*.lib lib/; fi
	if [ -d build/verilog ]; then mkdir -p verilog && cp build/verilog/*.v verilog/; fi

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff:
	@$(MAKE) --no-print-directory verdict CONFIG=signoff/exor-loom.toml LOG=build/signoff.log ONLY=

# The routing cases are held to drc, lvs, lef and logic only
signoff-cases:
	@$(MAKE) --no-print-directory verdict CONFIG=signoff/cases.toml LOG=build/signoff-cases.log \
	    ONLY="--only drc,lvs,lef,logic"

# The routing case with a gate contact above the kit's height on its end
# column, beside the kit's tap cell, inv_1 and nand2_1 in every flip
signoff-h1:
	tclsh tests/tcl/end_contact.tcl build/cases/mag/case_nand2hc.mag
	@$(MAKE) --no-print-directory verdict CONFIG=signoff/h1.toml LOG=build/signoff-h1.log \
	    ONLY="--only drc,abutment"

verdict:
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff run $(CONFIG) -v $(ONLY) 2>&1 | tee $(LOG) || status=$$?; \
	verdict=$$(tail -n 1 $(LOG)); \
	case "$$verdict" in \
	    "SIGNOFF PASS"* | "SIGNOFF OPEN"* | "SIGNOFF PARTIAL"*) exit $$status ;; \
	    *) echo "signoff: exit $$status, verdict '$$verdict'"; exit 1 ;; \
	esac

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	python3 -m pytest -q tests

# Each stage is timed and added to its line of the CI budget (seconds on
# two cores). The set-up line also holds the set-up of .ci/run, which
# passes its seconds in SETUP_SECONDS, and the synthesis line the budgets
# of the ten cells and of the routing cases, which share one pool. A line
# over its budget is printed as such; it does not fail the run, and stands
# in signoff/pending.
STAGES  = unit:setup synthesis:synthesis prove:synthesis labels:checks check:checks \
          fault-drc:checks lib:char models:char signoff:signoff signoff-cases:cases-signoff \
          signoff-h1:cases-signoff
BUDGETS = setup:240 synthesis:960 cases-signoff:60 checks:120 char:900 signoff:360

test:
	@declare -A spent budget; \
	for pair in $(BUDGETS); do budget[$${pair%%:*}]=$${pair#*:}; spent[$${pair%%:*}]=0; done; \
	spent[setup]=$${SETUP_SECONDS:-0}; \
	for pair in $(STAGES); do \
	    stage=$${pair%%:*}; line=$${pair#*:}; \
	    begin=$$(date +%s); \
	    if ! $(MAKE) --no-print-directory $$stage; then \
	        echo "test: $$stage failed after $$(( $$(date +%s) - begin )) s"; \
	        exit 1; \
	    fi; \
	    took=$$(( $$(date +%s) - begin )); \
	    spent[$$line]=$$(( spent[$$line] + took )); \
	    echo "test: $$stage took $$took s"; \
	done; \
	echo; echo "CI budget on two cores, measured on $$(nproc) cores"; \
	total=0; \
	for pair in $(BUDGETS); do \
	    line=$${pair%%:*}; total=$$(( total + spent[$$line] )); \
	    mark=""; [ $${spent[$$line]} -gt $${budget[$$line]} ] && mark="  over budget"; \
	    printf '  %-16s %6d s of %6d s%s\n' $$line $${spent[$$line]} $${budget[$$line]} "$$mark"; \
	done; \
	printf '  %-16s %6d s of %6d s\n' total $$total 3600

clean:
	rm -rf build
