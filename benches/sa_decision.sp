sa_decision: one StrongARM strobed by clkgen at 20 mV overdrive, decision time and supply current
* ==============================================================================
* sa_decision: StrongARM decision time and supply current
* ==============================================================================

* --- Supply and clock ---------------------------------------------------------
Vdd VDDS 0   {vdd}
Rdd VDDS VDD 1
* comparator's own ammeter
Vsa  VDD  VDDSA 0
Vclk CLKS 0     PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK   200
X1   VDD  0     CLK CKA CKB CK2 CKS clkgen
* loads as in clk_timing; CKS also drives two other comparators
CLA CKA 0 60f
CLB CKB 0 60f
CL2 CK2 0 15f
CLS CKS 0 40f

* --- Comparator ---------------------------------------------------------------
* INP steps +-20 mV half-way between strobes: OUT toggles at every strobe
Vinn INN   0 {vref}
Vinp INP   0 PULSE({vref-0.02} {vref+0.02} {0.25/fclk} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
X2   VDDSA 0 CKS INP INN OUT strongarm
* next stage: kit flop D input and wire
CLO OUT 0 5f

.tran 10p {4/fclk}

* --- Decision time and current ------------------------------------------------
.meas tran t_cks1      when v(CKS)={vdd/2} rise=1 td={2/fclk}
.meas tran t_out1      when v(OUT)={vdd/2} fall=1 td={2/fclk}
.meas tran t_cks2      when v(CKS)={vdd/2} rise=1 td={2.4/fclk}
.meas tran t_out2      when v(OUT)={vdd/2} rise=1 td={2.4/fclk}
.meas tran dec_fall_ns param='(t_out1-t_cks1)*1e9'
.meas tran dec_rise_ns param='(t_out2-t_cks2)*1e9'
.meas tran dec_max_ns  param='max(dec_fall_ns,dec_rise_ns)'
.meas tran isa_ua      avg par('i(Vsa)*1e6') from={2/fclk} to={4/fclk}
.end
