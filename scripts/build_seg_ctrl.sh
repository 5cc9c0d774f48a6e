#!/usr/bin/env bash
# Build seg_ctrl: rtl/seg_ctrl.sv -> sky130_fd_sc_hd cells (Yosys) -> build/seg_ctrl.spice.
# Run from the project's root (the Makefile's rule for build/seg_ctrl.spice does).
# Writes build/seg_ctrl.json (the mapped netlist), build/seg_ctrl.v (for reading) and
# build/seg_ctrl.stat.txt (cell count and area), then calls scripts/seg_ctrl_spice.py.
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
KIT="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
LIB="$KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE="$KIT/spice/sky130_fd_sc_hd.spice"
for f in "$LIB" "$KIT_SPICE" rtl/seg_ctrl.sv; do
    [ -f "$f" ] || { echo "build_seg_ctrl: missing $f" >&2; exit 1; }
done
export TMPDIR=/tmp
mkdir -p build

# Yosys: read the cell library as black boxes (so 'check' knows their pins), read the
# SystemVerilog, mark every flip-flop keep (en[3] and en[2] hold equal values but must
# stay two flops), synthesise flat, map flops (dfflibmap) then logic (abc) to the kit,
# turn constants into real tie cells (conb_1), and refuse any undriven or multiply
# driven net.
yosys -q -l build/seg_ctrl.yosys.log -p "
read_liberty -lib $LIB
read_slang rtl/seg_ctrl.sv
hierarchy -check -top seg_ctrl
proc
setattr -set keep 1 t:\$aldff t:\$adff t:\$dff
synth -top seg_ctrl -flatten
dfflibmap -liberty $LIB
abc -liberty $LIB
opt_merge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -q -o build/seg_ctrl.stat.txt stat -liberty $LIB
write_json build/seg_ctrl.json
write_verilog -noattr build/seg_ctrl.v
"

python3 scripts/seg_ctrl_spice.py build/seg_ctrl.json "$KIT_SPICE" build/seg_ctrl.spice \
    --top seg_ctrl --ports "VDD VSS CLK WARM C275 C280 C285 EN1 EN2 EN3 EN4 HOLD"
