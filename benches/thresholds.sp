thresholds: the rail divider, three StrongARMs and clkgen; the rail ramps 2.72 to 2.88 V and back
* ==============================================================================
* thresholds: rising and falling trips of the three rail comparators
* ==============================================================================

* --- Supplies and clock -------------------------------------------------------
Vdd  VDDS  0    {vdd}
Rdd  VDDS  VDD  1
Vclk CLKS  0    PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS  CLK  200
Vref VREFS 0    {vref}
Rref VREFS VREF 5k

* --- Rail ---------------------------------------------------------------------
* Up, ten strobes' dwell above every trip, then down: 45 strobes across the 40 mV
* within 20 mV of each nominal trip (0.89 mV a strobe), 5 mV a strobe between those
* bands (a trip there fails its row).
.param st={0.5/fclk} step_mv={40/45}
.param tdown={153*st} tend={296*st}
Vrail RAILS 0    PWL(0 2.72 {2*st} 2.73 {47*st} 2.77 {49*st} 2.78 {94*st} 2.82
+                      {96*st} 2.83 {141*st} 2.87 {143*st} 2.88
+                      {153*st} 2.88 {155*st} 2.87 {200*st} 2.83 {202*st} 2.82
+                      {247*st} 2.78 {249*st} 2.77 {294*st} 2.73 {296*st} 2.72)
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
* next stage: the top level's 10 fF of wire and seg_ctrl's flop inputs
CO275 C275 0 18f
CO280 C280 0 18f
CO285 C285 0 18f

* --- Bench-side track-and-hold ------------------------------------------------
* tracks the rail while CKS is low: RAILSH at C_x's change is the rail at the
* strobe that changed it
Ebuf RAILB  0      RAIL 0 1
Ecks CKSN   0      VDD CKS 1
Ssh  RAILB  RAILSH CKSN 0 swsh
Csh  RAILSH 0      1p
.model swsh sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)

* SR latches start at 0
.ic v(C275)=0 v(C280)=0 v(C285)=0
.save v(RAIL) v(RAILSH) v(CKS) v(C275) v(C280) v(C285)
* A latch resolving 0.2 mV needs reltol 1e-4: at the default 1e-3 (1.6 mV on xa
* and xb) a trip moved by up to 3 mV when the step was halved.
.options reltol=1e-4
.tran 1n {tend}

* --- Trips --------------------------------------------------------------------
* A trip lies half a rail step before the strobe that changed the decision.
.meas tran up275       find v(RAILSH) when v(C275)={vdd/2} rise=1 td=50n
.meas tran up280       find v(RAILSH) when v(C280)={vdd/2} rise=1 td=50n
.meas tran up285       find v(RAILSH) when v(C285)={vdd/2} rise=1 td=50n
.meas tran down275     find v(RAILSH) when v(C275)={vdd/2} fall=1 td={tdown}
.meas tran down280     find v(RAILSH) when v(C280)={vdd/2} fall=1 td={tdown}
.meas tran down285     find v(RAILSH) when v(C285)={vdd/2} fall=1 td={tdown}
.meas tran err_275_rise_mv param='(up275-2.75)*1e3-step_mv/2'
.meas tran err_280_rise_mv param='(up280-2.80)*1e3-step_mv/2'
.meas tran err_285_rise_mv param='(up285-2.85)*1e3-step_mv/2'
.meas tran err_275_fall_mv param='(down275-2.75)*1e3+step_mv/2'
.meas tran err_280_fall_mv param='(down280-2.80)*1e3+step_mv/2'
.meas tran err_285_fall_mv param='(down285-2.85)*1e3+step_mv/2'

* --- Threshold rows: the trip farther from nominal, and the smaller gap --------
.meas tran err_275_mv  param='abs(err_275_fall_mv) > abs(err_275_rise_mv) ? err_275_fall_mv : err_275_rise_mv'
.meas tran err_280_mv  param='abs(err_280_fall_mv) > abs(err_280_rise_mv) ? err_280_fall_mv : err_280_rise_mv'
.meas tran err_285_mv  param='abs(err_285_fall_mv) > abs(err_285_rise_mv) ? err_285_fall_mv : err_285_rise_mv'
.meas tran gap_rise_mv param='min(up280-up275,up285-up280)*1e3'
.meas tran gap_fall_mv param='min(down280-down275,down285-down280)*1e3'
.meas tran gap_min_mv  param='min(gap_rise_mv,gap_fall_mv)'
.end
