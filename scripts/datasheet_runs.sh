#!/usr/bin/env bash
# ==============================================================================
# datasheet_runs: waveform tables for the datasheet curves
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
out=build/plots
config=signoff/codalift.toml
# cores for one signoff run; 1 while another run shares the two cores
jobs=${JOBS:-2}
mkdir -p "$out"

# --- Arguments ----------------------------------------------------------------
# --reuse takes the traces of an earlier signoff run in build/plots instead of
# running signoff again; a missing trace still fails.
reuse=0
steps=()
for arg in "$@"; do
  case "$arg" in
    --reuse)                                 reuse=1 ;;
    startup|loadstep|regulate|thresholds)    steps+=("$arg") ;;
    *) echo "usage: datasheet_runs.sh [--reuse] [startup] [loadstep] [regulate] [thresholds]" >&2
       exit 2 ;;
  esac
done
[ ${#steps[@]} -gt 0 ] || steps=(startup loadstep regulate thresholds)

wants() {
  local step
  for step in "${steps[@]}"; do [ "$step" = "$1" ] && return 0; done
  return 1
}

fail() {
  echo "datasheet_runs: $*" >&2
  exit 1
}

# --- Signoff runs -------------------------------------------------------------
# signoff sim exits non-zero when a row is missed; the decks and figures are used
# either way, so the check is that the bench printed its figures.
signoff_run() {
  local bench=$1 corner=$2 folder=$3 pattern=$4
  shift 4
  if [ "$reuse" = 0 ]; then
    signoff sim "$config" "$bench" --corner "$corner" "$@" --out "$folder" \
      > "$folder.log" 2>&1 || true
  fi
  [ -f "$folder.log" ] || fail "$folder.log is missing"
  grep -qE "$pattern" "$folder.log" || fail "$bench printed no figures (see $folder.log)"
}

# --- Waveforms ----------------------------------------------------------------
# trace RUN_FOLDER TARGET: the trace that the signoff run itself wrote
trace() {
  [ "$(wc -l < "$1/trace.txt" 2>/dev/null || echo 0)" -gt 2 ] || fail "$1 wrote no trace"
  cp "$1/trace.txt" "$2"
}

# window FROM TO SOURCE TARGET: the header and the rows inside FROM..TO seconds
window() {
  awk -v from="$1" -v to="$2" 'NR == 1 || ($1 + 0 >= from && $1 + 0 <= to)' "$3" > "$4"
}

# --- Steps --------------------------------------------------------------------
startup_step() {
  local folder="$out/startup_tt"
  signoff_run startup tt "$folder" "^startup tt.*settle_us=" -j "$jobs"
  trace "$folder/spec/startup/tt" "$out/startup_tt.txt"
}

loadstep_step() {
  local folder="$out/loadstep_tt"
  signoff_run loadstep tt "$folder" "^loadstep tt.*rail_min=" -j "$jobs"
  trace "$folder/spec/loadstep/tt" "$out/loadstep_tt.txt"
}

# The efficiency sweep's signoff run holds the regulate decks at 10 and 100 uA.
regulate_step() {
  local folder="$out/efficiency_tt" load span from to
  span=$("$PY" scripts/trace.py window benches/regulate.sp)
  from=${span% *}
  to=${span#* }
  for load in 10u 100u; do
    trace "$folder/spec/regulate/tt_iload_$load" "$out/regulate_tt_$load.full.txt"
    window "$from" "$to" "$out/regulate_tt_$load.full.txt" "$out/regulate_tt_$load.txt"
  done
}

thresholds_step() {
  local corner
  for corner in tt ss_cold ff_hot; do
    signoff_run thresholds "$corner" "$out/thr_$corner" "^thresholds $corner" --samples 30 -j "$jobs"
    [ -f "$out/thr_$corner/spec/values.csv" ] || fail "$out/thr_$corner/spec/values.csv is missing"
  done
}

# --- Two lanes, one core each -------------------------------------------------
# Each step runs in a background subshell and is waited for by its id, so that
# set -e still stops the step at its first failing command.
status=0
lane=""
if wants startup; then
  startup_step &
  lane=$!
fi
for step in loadstep regulate; do
  if wants "$step"; then
    "${step}_step" &
    wait $! || status=1
  fi
done
if [ -n "$lane" ]; then wait "$lane" || status=1; fi

# mismatch samples on both cores
if wants thresholds; then
  thresholds_step &
  wait $! || status=1
fi

exit $status
