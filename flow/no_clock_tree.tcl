# ==============================================================================
# no_clock_tree.tcl: CK2 drives the seven flops unbuffered
# ==============================================================================

# --- Clock buffers -------------------------------------------------------------

# The clock tree step builds at least a root and a leaf level; remove both
set buffers {}
foreach buffer [get_cells -quiet clkbuf_*] {
    lappend buffers [get_full_name $buffer]
}
if { [llength $buffers] == 0 } {
    error "no clock buffer to remove"
}
remove_buffers {*}$buffers

# --- Check ---------------------------------------------------------------------

if { [llength [get_cells -quiet clkbuf_*]] != 0 } {
    error "clock buffers left after removal"
}
