# ==============================================================================
# keep_flops.tcl: keep one flip-flop for each seg_ctrl output
# ==============================================================================

# en[3] and en[2] hold equal values; keep both flops, as the transistor build does
yosys setattr -set keep 1 {t:$aldff} {t:$adff} {t:$dff}
