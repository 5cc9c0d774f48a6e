thresholds: the rail divider, three StrongARMs and clkgen; the rail ramps 2.72 to 2.88 V and back
* ==============================================================================
* thresholds: rising and falling trips of the three rail comparators
* ==============================================================================

* --- Supplies and clock -------------------------------------------------------
Vdd  VDDS  0    {vdd}
Rdd  VDDS  VDD  1
Vclk CLKS  0    PWL(0 0 1n {vdd} {st} {vdd} {st+1n} 0 {2*st} 0 {2*st+1n} {vdd} {3*st} {vdd}
+                   {3*st+1n} 0)
* pauses the run after the second period
Vstop STOP  0    PULSE(0 1 {4.4*st} 1n 1n 1 2)
Rclk CLKS  CLK  200
Vref VREFS 0    {vref}
Rref VREFS VREF 5k

* --- Rail ---------------------------------------------------------------------
* From t0 up, ten strobes' dwell above every trip, then down: 45 strobes across the
* 40 mV within 20 mV of each nominal trip (0.89 mV a strobe), 5 mV a strobe between
* those bands (a trip there fails its row).
.param st={0.5/fclk} step_mv={40/45} t0={6*st}
.param tdown={t0+153*st} tend={t0+296*st}
Vrail RAILS 0    PWL(0 2.72 {t0} 2.72 {t0+2*st} 2.73 {t0+47*st} 2.77 {t0+49*st} 2.78
+                      {t0+94*st} 2.82 {t0+96*st} 2.83 {t0+141*st} 2.87 {t0+143*st} 2.88
+                      {t0+153*st} 2.88 {t0+155*st} 2.87 {t0+200*st} 2.83 {t0+202*st} 2.82
+                      {t0+247*st} 2.78 {t0+249*st} 2.77 {t0+294*st} 2.73 {t0+296*st} 2.72)
Rrail RAILS RAIL 10
Crail RAIL  0    200p

* --- Clock generator ----------------------------------------------------------
* Two CLK periods time clkgen's strobe; then CLK stays low and a copy of clkgen's
* last stage, driven with the same timing, strobes the comparators, so that
* clkgen's slow RC edge does not set the time step of the ramp (design notes,
* "CI time").
Xclk VDD 0 CLK CKA CKB CK2 CKG clkgen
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

* --- Strobe ------------------------------------------------------------------
* cks_c's copy: VDD less a pulse after each CLK edge, timed in the pause
Vsb  SB0  0    {vdd}
Vsr  SB1  SB0  PULSE(0 0 0 1n 1n 1n {1/fclk})
Vsf  CKSI SB1  PULSE(0 0 0 1n 1n 1n {1/fclk})
XS4  CKS  CKSI VDD 0 strobe_stage
CWS  CKS  0    25f

* clkgen's XS4, in a subcircuit without parameters: a top-level instance of one
* with parameters left a mismatch sample with nominal trips
.subckt strobe_stage Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends strobe_stage

* --- Bench-side track-and-hold ------------------------------------------------
* tracks the rail while CKS is low: RAILSH at C_x's change is the rail at the
* strobe that changed it
Ebuf RAILB  0      RAIL 0 1
Ecks CKSN   0      VDD CKS 1
Ssh  RAILB  RAILSH CKSN 0 swsh
Csh  RAILSH 0      1p
.model swsh sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)

.save v(RAIL) v(RAILSH) v(CKS) v(C275) v(C280) v(C285) v(xclk.cks_c) v(STOP)

* SR latches start at 0
.ic v(C275)=0 v(C280)=0 v(C285)=0
* A latch resolving 0.2 mV needs reltol 1e-4: at the default 1e-3 (1.6 mV on xa
* and xb) a trip moved by up to 3 mV when the step was halved. KLU and bypass
* (a device left unevaluated while its voltages hold) save time alone.
.options reltol=1e-4 klu bypass=1
.csparam vdd={vdd}
.csparam per={1/fclk}
.csparam tend={tend}
.csparam tdown={tdown}
.csparam step_mv={step_mv}
.csparam t0={t0}

.control
* --- clkgen's strobe in its second CLK period, read in the pause -------------
stop when v(STOP) gt 0.5
tran 1n $&tend
let vh = vdd / 2
let v8 = 0.8 * vdd
let v2 = 0.2 * vdd
let t1 = per
let t2 = 1.5 * per
meas tran r_on   when v(xclk.cks_c)=$&vh fall=1 td=$&t1
meas tran r_off  when v(xclk.cks_c)=$&vh rise=1 td=$&t1
meas tran r_f8   when v(xclk.cks_c)=$&v8 fall=1 td=$&t1
meas tran r_f2   when v(xclk.cks_c)=$&v2 fall=1 td=$&t1
meas tran r_r2   when v(xclk.cks_c)=$&v2 rise=1 td=$&t1
meas tran r_r8   when v(xclk.cks_c)=$&v8 rise=1 td=$&t1
meas tran f_on   when v(xclk.cks_c)=$&vh fall=1 td=$&t2
meas tran f_off  when v(xclk.cks_c)=$&vh rise=1 td=$&t2
meas tran f_f8   when v(xclk.cks_c)=$&v8 fall=1 td=$&t2
meas tran f_f2   when v(xclk.cks_c)=$&v2 fall=1 td=$&t2
meas tran f_r2   when v(xclk.cks_c)=$&v2 rise=1 td=$&t2
meas tran f_r8   when v(xclk.cks_c)=$&v8 rise=1 td=$&t2
* 20 to 80 % over 0.6 of a full edge
let r_fall = (r_f2 - r_f8) / 0.6
let r_rise = (r_r8 - r_r2) / 0.6
let f_fall = (f_f2 - f_f8) / 0.6
let f_rise = (f_r8 - f_r2) / 0.6
let r_td = r_on - t1 - r_fall / 2 + t0
let f_td = f_on - t1 - f_fall / 2 + t0
let r_pw = r_off - r_on - (r_fall + r_rise) / 2
let f_pw = f_off - f_on - (f_fall + f_rise) / 2
let vn = -vdd
print r_td
print r_pw
print r_fall
print r_rise
print f_td
print f_pw
print f_fall
print f_rise

* --- The ramp, strobed by the copy ------------------------------------------
alter @vsr[pulse] = [ 0 $&vn $&r_td $&r_fall $&r_rise $&r_pw $&per ]
alter @vsf[pulse] = [ 0 $&vn $&f_td $&f_fall $&f_rise $&f_pw $&per ]
delete all
resume

* --- Trips: a trip lies half a rail step before the strobe that changed it ----
let vh = vdd / 2
let td1 = t0 + 50e-9
meas tran up275   find v(RAILSH) when v(C275)=$&vh rise=1 td=$&td1
meas tran up280   find v(RAILSH) when v(C280)=$&vh rise=1 td=$&td1
meas tran up285   find v(RAILSH) when v(C285)=$&vh rise=1 td=$&td1
meas tran down275 find v(RAILSH) when v(C275)=$&vh fall=1 td=$&tdown
meas tran down280 find v(RAILSH) when v(C280)=$&vh fall=1 td=$&tdown
meas tran down285 find v(RAILSH) when v(C285)=$&vh fall=1 td=$&tdown
let err_275_rise_mv = (up275 - 2.75) * 1e3 - step_mv / 2
let err_280_rise_mv = (up280 - 2.80) * 1e3 - step_mv / 2
let err_285_rise_mv = (up285 - 2.85) * 1e3 - step_mv / 2
let err_275_fall_mv = (down275 - 2.75) * 1e3 + step_mv / 2
let err_280_fall_mv = (down280 - 2.80) * 1e3 + step_mv / 2
let err_285_fall_mv = (down285 - 2.85) * 1e3 + step_mv / 2
print err_275_rise_mv
print err_280_rise_mv
print err_285_rise_mv
print err_275_fall_mv
print err_280_fall_mv
print err_285_fall_mv

* --- Threshold rows: the trip farther from nominal, and the smaller gap --------
let k = abs(err_275_fall_mv) gt abs(err_275_rise_mv)
let err_275_mv = k * err_275_fall_mv + (1 - k) * err_275_rise_mv
let k = abs(err_280_fall_mv) gt abs(err_280_rise_mv)
let err_280_mv = k * err_280_fall_mv + (1 - k) * err_280_rise_mv
let k = abs(err_285_fall_mv) gt abs(err_285_rise_mv)
let err_285_mv = k * err_285_fall_mv + (1 - k) * err_285_rise_mv
let g1 = (up280 - up275) * 1e3
let g2 = (up285 - up280) * 1e3
let gap_rise_mv = (g1 + g2 - abs(g1 - g2)) / 2
let g1 = (down280 - down275) * 1e3
let g2 = (down285 - down280) * 1e3
let gap_fall_mv = (g1 + g2 - abs(g1 - g2)) / 2
let gap_min_mv = (gap_rise_mv + gap_fall_mv - abs(gap_rise_mv - gap_fall_mv)) / 2
print err_275_mv
print err_280_mv
print err_285_mv
print gap_rise_mv
print gap_fall_mv
print gap_min_mv
rusage time
.endc
.end
