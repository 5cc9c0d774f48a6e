#!/usr/bin/env bash
# ==============================================================================
# logic_bench: seg_ctrl self-checking bench and reset test in Icarus
# ==============================================================================
set -euo pipefail
root=$PWD
for file in rtl/seg_ctrl.sv model/codalift_rail.sv benches/logic/seg_ctrl_tb.sv \
            benches/logic/reset_tb.sv; do
    [ -f "$root/$file" ] || {
        echo "Error: logic_bench: $file is missing (run from the project root)" >&2
        exit 1
    }
done

# --- Run folder ---------------------------------------------------------------
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/logic_bench.XXXXXX")
    trap 'rm -rf "$work"' EXIT
fi
cd "$work"

# --- Compile and run ----------------------------------------------------------
run_bench() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
        cat "$name.compile.log" >&2
        echo "Error: logic_bench: $name does not compile" >&2
        return 1
    fi
    if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
        cat "$name.log" >&2
        echo "Error: logic_bench: $name failed in vvp" >&2
        return 1
    fi
    grep -E '^(FAIL|UNKNOWN) ' "$name.log" >&2 || true
}

run_bench seg_ctrl_tb "$root/rtl/seg_ctrl.sv" "$root/model/codalift_rail.sv" \
    "$root/benches/logic/seg_ctrl_tb.sv"
run_bench reset_tb "$root/rtl/seg_ctrl.sv" "$root/benches/logic/reset_tb.sv"

# --- Summaries ----------------------------------------------------------------
# Exactly one summary line a bench, in the exact form: anything else is an error,
# never a zero.
summary() {
    local log=$1 figure=$2 lines
    lines=$(grep -E "^[[:space:]]*$figure\b" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c '^')" -ne 1 ] \
        || ! printf '%s\n' "$lines" | grep -qE "^$figure = [0-9]+$"; then
        echo "Error: logic_bench: no single '$figure = N' line in $log" >&2
        return 1
    fi
    echo "$lines"
}

summary seg_ctrl_tb.log failures
summary reset_tb.log unknown_outputs
