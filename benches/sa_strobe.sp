sa_strobe: one StrongARM alone, ideal strobe, decision time at 20 mV overdrive
* ==============================================================================
* sa_strobe: StrongARM decision time from an ideal strobe
* ==============================================================================

* --- Supply and strobe --------------------------------------------------------
* 40 MHz strobe with 0.2 ns edges behind 200 ohm, as a small clock driver would give
.param tper=25n
Vdd  VDDS 0   {vdd}
Rdd  VDDS VDD 1
Vcks CKSS 0   PULSE(0 {vdd} 2n 0.2n 0.2n {0.5*tper-0.2n} {tper})
Rcks CKSS CKS 200

* --- Comparator ---------------------------------------------------------------
* INP steps +-20 mV half-way between strobes: OUT toggles at every strobe
Vinn INN 0 {vref}
Vinp INP 0 PULSE({vref-0.02} {vref+0.02} {2n+0.5*tper} 0.5n 0.5n {tper-0.5n} {2*tper})
X1   VDD 0 CKS INP INN OUT strongarm
* next stage: a flop's D input and a wire
CLO  OUT 0 5f

.tran 10p {2n+4*tper}

* --- Decision time ------------------------------------------------------------
.meas tran t_cks1      when v(CKS)={vdd/2} rise=2
.meas tran t_out1      when v(OUT)={vdd/2} rise=1 td={2n+tper-1n}
.meas tran t_cks2      when v(CKS)={vdd/2} rise=3
.meas tran t_out2      when v(OUT)={vdd/2} fall=1 td={2n+2*tper-1n}
.meas tran dec_rise_ns param='(t_out1-t_cks1)*1e9'
.meas tran dec_fall_ns param='(t_out2-t_cks2)*1e9'
.meas tran dec_max_ns  param='max(dec_rise_ns,dec_fall_ns)'
.end
