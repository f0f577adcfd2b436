# ============================================================================
# Makefile                      Build, tests and sign-off of exor-loom
# ============================================================================

SHELL := bash

PDK_ROOT      ?= /opt/pdk
MAGIC_TECH     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
CELLS          = ex_xorxnr2_1 ex_mux2t_1

export PDK_ROOT

.PHONY: all cells labels release-views signoff unit test clean
.NOTPARALLEL:

all: cells labels signoff

# ----------------------------------------------------------------------------
# Synthesis and views
# ----------------------------------------------------------------------------

# Magic exits 0 after an error in the script, so a cell counts as built only
# when its .mag has been written anew. The synthesiser limits its own work by
# counts of passes and widenings; the time of each cell is printed as a
# benchmark line.
cells:
	@mkdir -p build/log
	@for cell in $(CELLS); do \
	    log=build/log/$$cell.synth.log; \
	    rm -f build/mag/$$cell.mag build/lef/$$cell.lef build/gds/$$cell.gds build/pex/$$cell.spice; \
	    begin=$$(date +%s); status=0; \
	    CELL=$$cell magic -dnull -noconsole -T $(MAGIC_TECH) loom/synth.tcl \
	        </dev/null >$$log 2>&1 || status=$$?; \
	    seconds=$$(( $$(date +%s) - begin )); \
	    if [ $$status -eq 0 ] && [ -s build/mag/$$cell.mag ]; then \
	        echo "$$(grep '^loom: ' $$log), $$seconds s"; \
	    else \
	        echo "cells: $$cell failed after $$seconds s (see $$log)"; \
	        grep '^loom: ' $$log || true; \
	    fi; \
	done

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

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
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff run signoff/exor-loom.toml 2>&1 | tee build/signoff.log || status=$$?; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in \
	    "SIGNOFF PASS"* | "SIGNOFF OPEN"*) exit $$status ;; \
	    *) echo "signoff: exit $$status, verdict '$$verdict'"; exit 1 ;; \
	esac

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	python3 -m pytest -q tests

test:
	@for stage in unit cells labels signoff; do \
	    begin=$$(date +%s); \
	    if ! $(MAKE) --no-print-directory $$stage; then \
	        echo "test: $$stage failed after $$(( $$(date +%s) - begin )) s"; \
	        exit 1; \
	    fi; \
	    echo "test: $$stage took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
