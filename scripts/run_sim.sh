#!/usr/bin/env bash
# ==============================================================================
# run_sim: whole IP at typical, figures and segment count
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
out=${SIM_OUT:-build/sim}
loads=100u,10u
mkdir -p "$out"
# the deck's settled window (s), read before the runs so that a deck without it fails early
window=$("$PY" scripts/trace.py window benches/regulate.sp)

# --- Figures and rows ---------------------------------------------------------
# With several loads in one run, signoff prints a row's worst value over all of
# them, named by its load, so a row held at 100 uA alone can show its 10 uA figure.
# Each load gets a run of its own, both at once, and only the row lines that apply
# at that load are shown. signoff sim exits non-zero when a row is missed; the
# figures are printed either way, and are checked below.
echo "run_sim: regulate at tt, iload=$loads (all of signoff's output in $out/regulate_tt_LOAD.txt)"
runs=()
for load in ${loads//,/ }; do
  signoff sim signoff/codalift.toml regulate --corner tt --at "iload=$load" -j 1 \
    --out "$out/signoff_$load" > "$out/regulate_tt_$load.txt" 2>&1 &
  runs+=($!)
done
for run in "${runs[@]}"; do wait "$run" || true; done
for load in ${loads//,/ }; do
  log="$out/regulate_tt_$load.txt"
  grep -q "^regulate tt iload=$load: rail_min=" "$log" \
    || { tail -n 20 "$log" >&2; echo "run_sim: the regulate bench printed no figures at $load" >&2; exit 1; }
  "$PY" scripts/rows_by_load.py "$log" --load "$load" --config signoff/codalift.toml \
    --bench regulate --corner tt
done

# --- Segment count ------------------------------------------------------------
# against the rail, from each run's own trace, over the deck's window
from=${window% *}
for load in ${loads//,/ }; do
  trace="$out/signoff_$load/spec/regulate/tt_iload_$load/trace.txt"
  [ -f "$trace" ] || { echo "run_sim: $trace is missing" >&2; exit 1; }
  echo "== tt, $load"
  "$PY" scripts/segcount.py "$trace" --from "$from" \
      --png "$out/segcount_tt_$load.png" --title "tt, iload = $load: regulate, settled window"
done
