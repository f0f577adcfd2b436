#!/usr/bin/env bash
# ============================================================================
# synth.sh                      One Magic batch run of loom/synth.tcl
# ============================================================================

# Run as: bash loom/synth.sh SOURCE BUILD CELL, from the project's root.
# Writes BUILD/log/CELL.synth.log and BUILD/log/CELL.result: the
# synthesiser's line and the seconds it took, or the failure, then a line
# for every placement tried and every single-cut contact. A cell counts as
# built only when its .mag has been written anew, because Magic exits 0
# after an error in the script.

set -uo pipefail
source_dir=$1
build=$2
cell=$3
tech=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.tech

mkdir -p "$build/log"
log=$build/log/$cell.synth.log
result=$build/log/$cell.result
rm -f "$build/cuts/$cell.cuts" "$build/mag/$cell.mag" "$build/lef/$cell.lef" "$build/gds/$cell.gds" "$build/pex/$cell.spice" "$result"

begin=$(date +%s)
status=0
CELL=$cell SOURCE=$source_dir BUILD=$build magic -dnull -noconsole -T "$tech" loom/synth.tcl \
    </dev/null >"$log" 2>&1 || status=$?
seconds=$(( $(date +%s) - begin ))
if [ $status -eq 0 ] && [ -s "$build/mag/$cell.mag" ]; then
    echo "$(grep '^loom: ' "$log"), $seconds s" >"$result"
else
    { echo "synth: $cell failed after $seconds s (see $log)"; grep '^loom: ' "$log" || true; } >"$result"
fi
# every placement tried, with its solver counts, and the single-cut contacts
grep -E '^(route|cuts): ' "$log" | sed "s/^/    $cell /" >>"$result" || true
