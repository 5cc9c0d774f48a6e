#!/usr/bin/env bash
# ==============================================================================
# f4_case: the 2.85 V trip 20 mV high, ff_hot at 10 uA, on a copy
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
out=$PWD/build/f4
rm -rf "$out"
mkdir -p "$out/copy/build"

# --- Copy: the project's files and its built netlists, then the case ----------
git ls-files | tar cf - -T - | (cd "$out/copy" && tar xf -) || exit 1
cp -r build/layout build/pump_core_merged.spice build/seg_ctrl.spice build/seg_ctrl_cells \
    "$out/copy/build/" || exit 1
(cd "$out/copy" && patch -p1 --quiet < tests/cases/f4_trip_high.patch) \
    || { echo "f4: the case does not apply" >&2; exit 1; }

# --- Runs: the trip itself at tt, then the rail at ff_hot, 10 uA ----------------
status=0
(cd "$out/copy" && signoff sim signoff/codalift.toml thresholds --corner tt --samples 0 \
    -j 1 --out "$out/thresholds") > "$out/thresholds.log" 2>&1 || status=1
(cd "$out/copy" && signoff sim signoff/codalift.toml regulate --corner ff_hot --at iload=10u \
    -j 1 --out "$out/regulate") > "$out/regulate.log" 2>&1 || status=1
grep -E "^thresholds tt" "$out/thresholds.log" || { echo "f4: no threshold figures" >&2; status=1; }
grep -E "^regulate ff_hot" "$out/regulate.log" || { echo "f4: no regulate figures" >&2; status=1; }
exit $status
