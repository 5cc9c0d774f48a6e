thresholds: the rail divider, three StrongARMs and clkgen; the rail ramps 2.72 to 2.88 V
* ------------------------------------------------------------------------------
* thresholds: trip points of the three rail comparators
* ------------------------------------------------------------------------------
* VDD {vdd} behind 1 ohm; CLK a 0..VDD square (1 ns edges) behind 200 ohm into clkgen,
* whose CKS strobes the three comparators at every CLK edge (40 MHz); VREF {vref}
* behind 5 kohm. The rail: a source ramping 2.72 to 2.88 V over 4 us (1 mV a strobe),
* behind 10 ohm, with the 200 pF rail capacitor. Each comparator output carries its
* next stage (a kit flop D input and wire: 5 fF, an estimate).
* A bench-only track-and-hold (ideal switch, buffered) follows the rail while CKS is low
* and holds it while CKS is high, so v(RAILSH) at the first rise of C_x is the rail at
* the strobe that flipped C_x: that is the threshold.
* Prints err_275_mv, err_280_mv, err_285_mv (threshold minus nominal, mV) and
* gap_min_mv (the smaller of thr280 - thr275 and thr285 - thr280, mV).
* Rising ramp only (a falling one would double the 4 us). Step 0.25 ns: against a
* 0.05 ns step a trip moves by one strobe (1 mV) in some runs (tt: err_285_mv -1.02
* against -0.04); at ff_hot a 2 ns step tripped 36 mV early, and 1 ns 32 mV early
* in a mismatch run.
* CPU: about 22 to 25 s a run here (signoff sim --samples 0 at tt, ss_cold, ff_hot).
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vclk CLKS 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Vref VREFS 0 {vref}
Rref VREFS VREF 5k
Vrail RAILS 0 PWL(0 2.72 4u 2.88)
Rrail RAILS RAIL 10
Crail RAIL 0 200p

Xclk VDD 0 CLK CKA CKB CK2 CKS clkgen
* clkgen's other outputs carry their estimated loads (pump windows, seg_ctrl flop clocks)
CLA CKA 0 60f
CLB CKB 0 60f
CL2 CK2 0 15f

Xdiv RAIL VREF 0 T275 T280 T285 R275 R280 R285 divider
X275 VDD 0 CKS T275 R275 C275 strongarm
X280 VDD 0 CKS T280 R280 C280 strongarm
X285 VDD 0 CKS T285 R285 C285 strongarm
CO275 C275 0 5f
CO280 C280 0 5f
CO285 C285 0 5f

* --- bench only: rail track-and-hold on CKS (tracks while CKS is low) ---
Ebuf RAILB 0 RAIL 0 1
Ecks CKSN 0 VDD CKS 1
Ssh RAILB RAILSH CKSN 0 swsh
Csh RAILSH 0 1p
.model swsh sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)

* the SR latches start at 0 (rail below every threshold)
.ic v(C275)=0 v(C280)=0 v(C285)=0
.tran 0.25n 4u
.meas tran thr275 find v(RAILSH) when v(C275)={vdd/2} rise=1 td=50n
.meas tran thr280 find v(RAILSH) when v(C280)={vdd/2} rise=1 td=50n
.meas tran thr285 find v(RAILSH) when v(C285)={vdd/2} rise=1 td=50n
.meas tran err_275_mv param='(thr275-2.75)*1e3'
.meas tran err_280_mv param='(thr280-2.80)*1e3'
.meas tran err_285_mv param='(thr285-2.85)*1e3'
.meas tran gap_min_mv param='min(thr280-thr275,thr285-thr280)*1e3'
.end
