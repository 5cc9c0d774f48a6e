#!/usr/bin/env bash
# ==============================================================================
# box/run.sh: each block's shortest bench at every crossing
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
config=box/box.toml
out=${BOX_OUT:-build/box}
runs=$out/runs

# longest first, so that the two lanes finish together; BENCH@NAME=VALUE runs a
# bench at one row parameter (the whole-IP leg: regulate@iload=10u)
benches=${BOX_BENCHES:-"pump_phase pump_release thresholds sa_decision warmup_trip bias_loop seg_logic clk_timing"}

# ------------------------------------------------------------------------------
# Configuration against the sign-off one
# ------------------------------------------------------------------------------
rm -rf "$runs" "$out/box.md"
mkdir -p "$runs"
"$PY" box/collect.py check "$config" signoff/codalift.toml || exit 1
crossings=$("$PY" box/collect.py corners "$config") || exit 1

# ------------------------------------------------------------------------------
# Runs, BOX_LANES at a time (default two)
# ------------------------------------------------------------------------------
run_one() {
  local entry=$1 crossing=$2
  local name="$entry.$crossing" bench=${1%%@*} at=()
  [[ $entry == *@* ]] && at=(--at "${entry#*@}")
  signoff sim "$config" "$bench" --corner "$crossing" "${at[@]}" -j 1 --out "$runs/$name" \
    > "$runs/$name.out" 2>&1
  echo $? > "$runs/$name.rc"
  echo "box: $entry at $crossing, exit $(cat "$runs/$name.rc")"
}
export -f run_one
export config runs

for bench in $benches; do
  for crossing in $crossings; do
    echo "$bench $crossing"
  done
done | xargs -P "${BOX_LANES:-2}" -L 1 bash -c 'run_one "$0" "$1"'

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
"$PY" box/collect.py table "$config" "$runs" "$out/box.md" $benches -- $crossings
