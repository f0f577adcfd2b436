#!/usr/bin/env bash
# ============================================================================
# spacing_drc.sh                signoff drc on the narrowed spacing fault
# ============================================================================

# Run as: bash tests/faults/spacing_drc.sh, from the project's root. Applies
# tests/faults/spacing_at_rule.patch to a copy of the tracked files, builds
# case_oai21 there, and passes only where the margin check fails on li.3
# and signoff drc passes on the same layout.

set -euo pipefail

copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
git ls-files -z | tar --null -cf - -T - | (cd "$copy" && tar -xf -)
cd "$copy"
patch -p1 --quiet < tests/faults/spacing_at_rule.patch

# margin check
if make --no-print-directory check-case CASE=case_oai21 >check.log 2>&1; then
    echo "spacing_drc: the margin check passed the narrowed copy" >&2
    exit 1
fi
if ! grep -q "li.3 .* < 0.180" build/check/margins.txt; then
    echo "spacing_drc: the margin check failed, but not on li.3" >&2
    tail -n 20 check.log >&2
    exit 1
fi
grep -m 1 "li.3 .* < 0.180" build/check/margins.txt

# signoff drc
signoff run signoff/spacing_fault.toml -v --only drc >drc.log 2>&1 || true
grep "case_oai21" drc.log || true
if ! grep -q "^PASS  drc" drc.log; then
    echo "spacing_drc: signoff drc does not pass the narrowed copy" >&2
    tail -n 20 drc.log >&2
    exit 1
fi
echo "spacing_drc: the margin check fails and signoff drc passes on the narrowed copy"
