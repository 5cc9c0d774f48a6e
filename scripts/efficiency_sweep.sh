#!/usr/bin/env bash
# ==============================================================================
# efficiency_sweep: regulate at five loads, typical corner
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
out=build/plots
run="$out/efficiency_tt"
loads=(10u 25u 50u 75u 100u)
# cores for the signoff run
jobs=${JOBS:-2}
table="$out/efficiency.csv"
mkdir -p "$out"
rm -f "$table"
# the deck's settled window (s), for the table's first line
window=$("$PY" scripts/trace.py window benches/regulate.sp) || exit 1

# signoff sim exits non-zero when a row is missed; the figures are printed either way
signoff sim signoff/codalift.toml regulate --corner tt \
  --at "iload=$(IFS=,; echo "${loads[*]}")" -j "$jobs" --out "$run" > "$run.log" 2>&1
echo "efficiency: signoff sim exit status $?" >> "$run.log"

# --- Figures per load ---------------------------------------------------------
status=0
rows=()
for load in "${loads[@]}"; do
  line=$(grep -E "^regulate tt iload=$load: " "$run.log" | head -n 1)
  if [ -z "$line" ]; then
    echo "efficiency: no figures at iload=$load (see $run.log)" >&2
    status=1
    continue
  fi
  values=()
  for name in efficiency_pct idd_avg rail_mean ripple_pp; do
    value=$(grep -oE "(^|[ :])$name=[^ ,]+" <<< "$line" | head -n 1 | cut -d= -f2)
    if [ -z "$value" ]; then
      echo "efficiency: no $name at iload=$load (see $run.log)" >&2
      status=1
    fi
    values+=("$value")
  done
  rows+=("${load%u},$(IFS=,; echo "${values[*]}")")
done

# --- Table --------------------------------------------------------------------
{
  span=$(awk '{printf "%gu..%gu", $1 * 1e6, $2 * 1e6}' <<< "$window")
  echo "# regulate, tt, extracted core, window $span: signoff sim --at iload=$(IFS=,; echo "${loads[*]}")"
  echo "iload_ua,efficiency_pct,idd_avg_ua,rail_mean_v,ripple_pp_mv"
  printf '%s\n' "${rows[@]}"
} > "$table"
cat "$table"

exit $status
