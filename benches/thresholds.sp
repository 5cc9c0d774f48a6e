thresholds: the rail divider, three StrongARMs and clkgen; the rail ramps 2.72 to 2.88 V
* ==============================================================================
* thresholds: trip points of the three rail comparators
* ==============================================================================

* --- Supplies and clock -------------------------------------------------------
Vdd  VDDS  0    {vdd}
Rdd  VDDS  VDD  1
Vclk CLKS  0    PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS  CLK  200
Vref VREFS 0    {vref}
Rref VREFS VREF 5k

* --- Rail ---------------------------------------------------------------------
* rising ramp, 1 mV a strobe
Vrail RAILS 0    PWL(0 2.72 4u 2.88)
Rrail RAILS RAIL 10
Crail RAIL  0    200p

* --- Clock generator ----------------------------------------------------------
Xclk VDD 0 CLK CKA CKB CK2 CKS clkgen
* estimated loads of the other outputs
CLA CKA 0 60f
CLB CKB 0 60f
CL2 CK2 0 15f

* --- Divider and comparators --------------------------------------------------
Xdiv RAIL VREF 0 T275 T280 T285 R275 R280 R285 divider
X275 VDD  0    CKS T275 R275 C275 strongarm
X280 VDD  0    CKS T280 R280 C280 strongarm
X285 VDD  0    CKS T285 R285 C285 strongarm
* next stage: kit flop D input and wire
CO275 C275 0 5f
CO280 C280 0 5f
CO285 C285 0 5f

* --- Bench-side track-and-hold ------------------------------------------------
* tracks the rail while CKS is low: RAILSH at C_x's rise is the threshold
Ebuf RAILB  0      RAIL 0 1
Ecks CKSN   0      VDD CKS 1
Ssh  RAILB  RAILSH CKSN 0 swsh
Csh  RAILSH 0      1p
.model swsh sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)

* SR latches start at 0
.ic v(C275)=0 v(C280)=0 v(C285)=0
* Keep the 0.25 ns step: 2 ns and 1 ns steps tripped over 30 mV early at ff_hot.
.tran 0.25n 4u

* --- Thresholds ---------------------------------------------------------------
.meas tran thr275     find v(RAILSH) when v(C275)={vdd/2} rise=1 td=50n
.meas tran thr280     find v(RAILSH) when v(C280)={vdd/2} rise=1 td=50n
.meas tran thr285     find v(RAILSH) when v(C285)={vdd/2} rise=1 td=50n
.meas tran err_275_mv param='(thr275-2.75)*1e3'
.meas tran err_280_mv param='(thr280-2.80)*1e3'
.meas tran err_285_mv param='(thr285-2.85)*1e3'
.meas tran gap_min_mv param='min(thr280-thr275,thr285-thr280)*1e3'
.end
