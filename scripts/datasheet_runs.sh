#!/usr/bin/env bash
# ==============================================================================
# datasheet_runs: waveform tables for the datasheet curves
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/plots
config=signoff/codalift.toml
# cores for one signoff run; 1 while another run shares the two cores
jobs=${JOBS:-2}
mkdir -p "$out"

# --- Arguments ----------------------------------------------------------------
# --reuse reruns the decks of an earlier signoff run in build/plots instead of
# running signoff again; a missing deck still fails.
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

# --- Waveform reruns ----------------------------------------------------------
# rerun DECK_FOLDER SPICEINIT NAME EXTRA_SAVE VECTOR...
rerun() {
  local deck=$1 spiceinit=$2 name=$3 save=$4
  shift 4
  local work="$out/waves/$name"
  [ -f "$deck/run.sp" ] || fail "$deck/run.sp is missing"
  [ -f "$spiceinit" ]   || fail "$spiceinit is missing"
  rm -rf "$work"
  mkdir -p "$work"
  cp "$deck/cells.spice" "$spiceinit" "$work/"

  # signoff's .spiceinit (compatibility mode hsa, one thread) keeps the trajectory
  # of the signoff run; an added .save line changes only what is kept.
  sed '/^\.end$/d' "$deck/run.sp" > "$work/trace.sp"
  {
    [ -z "$save" ] || echo ".save $save"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata trace.txt $*"
    echo "quit"
    echo ".endc"
    echo ".end"
  } >> "$work/trace.sp"

  (cd "$work" && ngspice trace.sp < /dev/null > trace.log 2>&1) || fail "ngspice failed on $name"
  [ "$(wc -l < "$work/trace.txt" 2>/dev/null || echo 0)" -gt 2 ] \
    || fail "$name wrote no waveform (see $work/trace.log)"

  # same measures as the signoff run, digit for digit: the same trajectory.
  # Measures over par() fail in the rerun, whose .save keeps not their hidden
  # nodes, and so do those built on them; the rest are compared.
  grep -E '^[a-z][a-z0-9_]* += ' "$work/trace.log" | grep -v ' failed$' > "$work/measures.rerun" \
    || fail "$name evaluated no measure (see $work/trace.log)"
  grep -F -x -f "$work/measures.rerun" "$deck/run.log" > "$work/measures.signoff" || true
  diff "$work/measures.rerun" "$work/measures.signoff" > "$work/measures.diff" \
    || fail "$name left the signoff run's trajectory (see $work/measures.diff)"
}

# window FROM TO SOURCE TARGET: the header and the rows inside FROM..TO seconds
window() {
  awk -v from="$1" -v to="$2" 'NR == 1 || ($1 + 0 >= from && $1 + 0 <= to)' "$3" > "$4"
}

# --- Steps --------------------------------------------------------------------
startup_step() {
  local folder="$out/startup_tt"
  signoff_run startup tt "$folder" "^startup tt.*settle_us=" -j "$jobs"
  rerun "$folder/spec/startup/tt" "$folder/spice/.spiceinit" startup_tt "" \
        "v(RAIL)" "v(VDD)" "v(xdut.WARM)"
  cp "$out/waves/startup_tt/trace.txt" "$out/startup_tt.txt"
}

loadstep_step() {
  local folder="$out/loadstep_tt"
  signoff_run loadstep tt "$folder" "^loadstep tt.*rail_min=" -j "$jobs"
  # the bench saves no load current
  rerun "$folder/spec/loadstep/tt" "$folder/spice/.spiceinit" loadstep_tt "i(Vsink)" \
        "v(RAIL)" "v(VDD)" "i(Vsink)"
  cp "$out/waves/loadstep_tt/trace.txt" "$out/loadstep_tt.txt"
}

# The efficiency sweep's signoff run holds the regulate decks at 10 and 100 uA.
regulate_step() {
  local folder="$out/efficiency_tt" load
  for load in 10u 100u; do
    rerun "$folder/spec/regulate/tt_iload_$load" "$folder/spice/.spiceinit" "regulate_tt_$load" "" \
          "v(RAIL)" "v(VDD)" "v(xdut.EN1)" "v(xdut.EN2)" "v(xdut.EN3)" "v(xdut.EN4)"
    window 1.5e-6 4.5e-6 "$out/waves/regulate_tt_$load/trace.txt" "$out/regulate_tt_$load.txt"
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
