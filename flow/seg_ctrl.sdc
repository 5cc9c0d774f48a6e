# ==============================================================================
# seg_ctrl.sdc: segment control timing at the CK2 period
# ==============================================================================

# --- Clock ---------------------------------------------------------------------

# CK2 rises at every 20 MHz CLK edge
create_clock -name clk -period 25.0 [get_ports clk]

# --- Inputs --------------------------------------------------------------------

# clkgen's CK2 inverter, nfet 2.6 / pfet 5.2 um: inv_4 is nfet 2.6 / pfet 4.0 um
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]

# The comparator latch NOR gates are weaker than buf_1. nor2_1 in its place took
# 0.09 ns of the 18.6 ns input slack.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {c275 c280 c285}]

# warmup's output inverter, nfet 0.65 um: inv_1 is nfet 0.65 um
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports warm]

# Comparator latches change 0.5 to 5 ns after CK2
set_input_delay -clock clk -max 5.0 [get_ports {c275 c280 c285}]
set_input_delay -clock clk -min 0.5 [get_ports {c275 c280 c285}]

# warm releases asynchronously, when every en flop's D already equals its reset value
# (hold_q1 forces en_next to 0). A late hold_q1 release only delays hold by one edge.
set_false_path -from [get_ports warm]

# --- Outputs -------------------------------------------------------------------

# en and hold settle 1.5 ns after CK2, before the pump window opens
set_output_delay -clock clk -max 23.5 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]

# The extracted pump core's load (bench en_load, tt) plus 20 fF of top-level wire
set_load 0.072 [get_ports {en[0]}]
set_load 0.074 [get_ports {en[1]}]
set_load 0.072 [get_ports {en[2]}]
set_load 0.068 [get_ports {en[3]}]
set_load 0.089 [get_ports hold]

# --- Derates -------------------------------------------------------------------

# Cells and nets, 5 %
set_timing_derate -early 0.95
set_timing_derate -late  1.05
