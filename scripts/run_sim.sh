#!/usr/bin/env bash
# ==============================================================================
# run_sim: whole IP at typical, figures and segment count
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
out=build/sim
mkdir -p "$out"

# signoff sim exits non-zero when a row is missed; the figures are printed either
# way, and the traces that the same runs wrote are checked below.
signoff sim signoff/codalift.toml regulate --corner tt --at iload=100u,10u --out "$out/signoff" \
  | tee "$out/regulate_tt.txt" || true
grep -q "^regulate tt iload=100u: rail_min=" "$out/regulate_tt.txt" \
  || { echo "run_sim: the regulate bench printed no figures" >&2; exit 1; }

# Segment count against the rail, from each run's own trace, over the deck's window
from=$(awk '/^\.meas tran rail_min/ {sub(/from=/, "", $6); sub(/u$/, "e-6", $6); print $6}' benches/regulate.sp)
for load in 100u 10u; do
  trace="$out/signoff/spec/regulate/tt_iload_$load/trace.txt"
  [ -f "$trace" ] || { echo "run_sim: $trace is missing" >&2; exit 1; }
  echo "== tt, $load"
  "$PY" scripts/segcount.py "$trace" --from "$from" \
      --png "$out/segcount_tt_$load.png" --title "tt, iload = $load: regulate, settled window"
done
