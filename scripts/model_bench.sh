#!/usr/bin/env bash
# ==============================================================================
# model_bench: rail model against the transistors at one corner
# ==============================================================================
set -euo pipefail
root=$PWD
py=${PY:-python3}
: "${SIGNOFF_DIR:?model_bench: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?model_bench: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?model_bench: SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?model_bench: SIGNOFF_VDD is not set}"
cd "$SIGNOFF_DIR"

# --- Decks: the corner's header and netlist, then a bench body ----------------
make_deck() {
    local name=$1 body=$2 extra=$3
    {
        echo "$name: assembled by model_bench"
        cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
        echo "$extra"
        sed -e 1d -e "s|\$ROOT|$root|g" "$body"
    } > "$name.sp"
}

make_deck char       "$root/benches/model/char.sp" ""
make_deck thresholds "$root/benches/thresholds.sp" ""
make_deck transistor "$root/benches/regulate.sp"   ".param iload=100u"

# The transistor run ends at 2.5 us: the figure is a mean over 1.5..2.5 us, which moved
# the agreement by at most 0.8 mV against 1.5..3.5 us at the three corners (design notes).
end_ns=2500
sed -i -e '/^\.tran /s/ 3\.5u$/ 2.5u/' -e '/^\.meas /s/to=3\.5u/to=2.5u/' transistor.sp
[ "$(grep -c -e '^\.tran 5n 2\.5u$' -e '^\.meas .*to=2\.5u' transistor.sp)" -eq 8 ] \
    || { echo "Error: model_bench: regulate's stop time or window is not 3.5 us"; exit 1; }

# --- Block runs and the whole IP, side by side ------------------------------------
run_spice() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 \
        || { echo "Error: model_bench: ngspice failed on $1 (see $1.log)"; return 1; }
}
run_spice transistor &
whole=$!
run_spice char
run_spice thresholds
wait "$whole"

# --- seg_ctrl's flops in the transistor run ------------------------------------------
"$py" "$root/scripts/stray_flips.py" trace.txt --netlist "$SIGNOFF_NETLIST"

# --- Model: parameters from the block runs, then the same start and window --------
"$py" "$root/scripts/model_params.py" params char.log thresholds.log > rail_params.svh
sink=$("$py" "$root/scripts/model_params.py" figure char.log isink_ua)
iverilog -g2012 -DRAIL_PARAMS -I. -o rail.vvp \
    "$root/model/codalift_rail.sv" "$root/rtl/seg_ctrl.sv" "$root/benches/model/rail_tb.sv"
vvp -n rail.vvp +vdd="$SIGNOFF_VDD" +iload="${sink}e-6" +window_end="$end_ns" > model.log
cat model.log

# --- Agreement ----------------------------------------------------------------------
"$py" "$root/scripts/model_params.py" compare model.log transistor.log
