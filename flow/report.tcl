# ==============================================================================
# report.tcl: routed seg_ctrl slack and open nets at one corner
# ==============================================================================

# --- Design at one corner ------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_SPEF)

# The SDC sets these too; set here so the figures carry them whatever it holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --- Paths for the record ------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $::env(FLOW_PATHS)
report_checks -unconstrained -digits 3 >> $::env(FLOW_PATHS)

# --- Slack ---------------------------------------------------------------------

# A design with no timed path gives an infinite slack: fail on it
foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack $min_max]
    if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
        error "$name: no timed path ($slack)"
    }
    puts [format "%s = %.4f" $name $slack]
}

# --- Unrouted nets -------------------------------------------------------------

# A signal net with two or more pins and no wire is open
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
        continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
        puts "unrouted net: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
