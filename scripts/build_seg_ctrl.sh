#!/usr/bin/env bash
# ==============================================================================
# build_seg_ctrl: segment control synthesised to kit cells
# ==============================================================================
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

# Synthesis to kit cells
# Every flop is kept: en[3] and en[2] hold equal values but must stay two flops.
# Flops of drive 4: each output carries 70 to 90 fF (the pump core's input and
# the top-level wire), and drive 1 misses the 1.5 ns from CK2 at ss_n40C_1v60.
yosys -q -l build/seg_ctrl.yosys.log -p "
read_liberty -lib $LIB
read_slang rtl/seg_ctrl.sv
hierarchy -check -top seg_ctrl
proc
setattr -set keep 1 t:\$aldff t:\$adff t:\$dff
synth -top seg_ctrl -flatten
dfflibmap -liberty $LIB -dont_use sky130_fd_sc_hd__df*_1 -dont_use sky130_fd_sc_hd__df*_2
abc -liberty $LIB
opt_merge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -q -o build/seg_ctrl.stat.txt stat -liberty $LIB
write_json build/seg_ctrl.json
write_verilog -noattr build/seg_ctrl.v
"

# Kit cells from their layout
# The kit's cell netlist has no junction areas and no wiring: a flop's inner nodes
# then carry too little charge for the step control to see them.
cells=$(python3 scripts/seg_ctrl_spice.py build/seg_ctrl.json "$KIT_SPICE" build/seg_ctrl.spice \
    --top seg_ctrl --list)
signoff extract signoff/codalift.toml $cells --out build/seg_ctrl_cells/log --to build/seg_ctrl_cells \
    > build/seg_ctrl_cells.log 2>&1 \
    || { tail -n 20 build/seg_ctrl_cells.log >&2; echo "build_seg_ctrl: cell extraction failed" >&2; exit 1; }

# SPICE netlist
python3 scripts/seg_ctrl_spice.py build/seg_ctrl.json "$KIT_SPICE" build/seg_ctrl.spice \
    --top seg_ctrl --ports "VDD VSS CLK WARM C275 C280 C285 EN1 EN2 EN3 EN4 HOLD" \
    --cells build/seg_ctrl_cells
