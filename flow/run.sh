#!/usr/bin/env bash
# ==============================================================================
# run.sh: seg_ctrl through the stock OpenROAD flow, timed
# ==============================================================================
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || fail "missing tool $tool"
done

# --- Work folder ---------------------------------------------------------------

WORK=$(realpath -m "${FLOW_WORK:-$ROOT/build/flow}")
case "$WORK/" in
    "$(realpath -m "$FLOW_HOME")"/*) fail "work folder $WORK lies inside FLOW_HOME" ;;
esac
RESULTS=$WORK/results/sky130hd/seg_ctrl/base
LOGS=$WORK/logs/sky130hd/seg_ctrl/base
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# A fresh folder, so that no earlier result is read
rm -rf "$WORK"
mkdir -p "$WORK"

# --- Flow ----------------------------------------------------------------------

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        NUM_CORES=2 finish > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    fail "the flow stopped (log: $WORK/flow.log)"
fi
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$LOGS/5_2_route.json" \
        "$LOGS/6_report.json"; do
    [ -s "$file" ] || fail "missing $file"
done

# --- Timing at each corner -----------------------------------------------------

# Print the value of "name = number" in a log, or fail
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no number for $1 in $2"
    echo "$value"
}

# One Liberty corner a session
declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$KIT_LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$KIT_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$WORK/timing_$corner.log
    if ! FLOW_ODB=$RESULTS/6_final.odb FLOW_SPEF=$RESULTS/6_final.spef FLOW_LIB=$lib \
            FLOW_SDC=$ROOT/flow/seg_ctrl.sdc FLOW_PATHS=$WORK/paths_$corner.txt \
            openroad -exit -no_init -threads 2 "$ROOT/flow/report.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped (log: $log)"
    fi
    setup[$corner]=$(figure setup_slack_ns "$log")
    hold[$corner]=$(figure hold_slack_ns "$log")
    echo "$corner corner: setup slack ${setup[$corner]} ns, hold slack ${hold[$corner]} ns"
done

# --- Routing violations --------------------------------------------------------

unrouted=$(figure unrouted_nets "$WORK/timing_slow.log")

# The detailed router's count after its last pass
drc=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$LOGS/5_2_route.json") || fail "no routing violation count in $LOGS/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "routing violation count is not a count: $drc"

# Design size
python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print("die %.0f um2, %d cells with %d tap cells, cell area %.1f um2" % (
    metrics["finish__design__die__area"],
    metrics["finish__design__instance__count__stdcell"],
    metrics["finish__design__instance__count__class:tap_cell"],
    metrics["finish__design__instance__area__stdcell"]))
' "$LOGS/6_report.json" || fail "no design size in $LOGS/6_report.json"

# --- Figures -------------------------------------------------------------------

awk -v a="${setup[slow]}" -v b="${setup[fast]}" \
    'BEGIN { printf "setup_slack_ns = %.4f\n", (a < b ? a : b) }'
awk -v a="${hold[slow]}" -v b="${hold[fast]}" \
    'BEGIN { printf "hold_slack_ns = %.4f\n", (a < b ? a : b) }'
echo "violations = $((drc + unrouted))"
