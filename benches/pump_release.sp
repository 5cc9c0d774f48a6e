pump_release: pump_core with clkgen and bias at the warm-up release (F7)
* ==============================================================================
* pump_release: pump core and VH selector at warm-up release
* ==============================================================================

* --- Supply -------------------------------------------------------------------
* 1.5 V at every corner
.param vrel = {min(vdd, 1.5)}
Vdd VDDS 0    PWL(0 0 1u {vrel})
Rdd VDDS VDD  1
Vmp VDD  vddp 0

* --- Clock generator ----------------------------------------------------------
Vclk CLKS 0   PULSE(0 {vrel} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Xclk VDD  0   CLK CKA CKB CK2 CKS clkgen
CL2  CK2  0   15f
CLS  CKS  0   90f

* --- Bias ---------------------------------------------------------------------
Vref  VREFS 0    {vref}
Rref  VREFS VREF 5k
Xbias VDD   0    VREF IBA IBB bias

* --- Rail ---------------------------------------------------------------------
* 1.1 V behind 50 ohm, ramped to 2.0 V from 2.3 to 2.8 us: RAIL crosses VDD
Vmr   RAILP RAIL 0
Crail RAIL  0    200p
Rrs   RAIL  RSRC 50
Vrail RSRC  0    PWL(0 1.1 2.3u 1.1 2.8u 2.0)

* --- Enables and HOLD ---------------------------------------------------------
* HOLD falls 1.5 ns after the CLK edge at 1.5 us, code 1111
Vh1 HOLDS 0    PWL(0 0 1u {vrel} 1501.5n {vrel} 1501.7n 0)
Rh1 HOLDS HOLD 1k
Ve1 ENS   0    PWL(0 0 1u {vrel})
Re1 ENS   EN1  1k
Re2 ENS   EN2  1k
Re3 ENS   EN3  1k
Re4 ENS   EN4  1k

* --- Pump core ----------------------------------------------------------------
Xdut vddp 0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB pump_core

* --- Replica of side A's pass switch ------------------------------------------
* Keep it equal to MP in the pump core.
Ert  rt  0  xdut.t_a 0 1
Erg  rg  0  xdut.mpg_a 0 1
Erw  rw  0  xdut.xsa.wl 0 1
Err  rr  0  RAILP 0 1
Xrmp rrm rg rt rw sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
Vamp rrm rr 0

* --- Derived signals ----------------------------------------------------------
Brvc nrvc 0   V = min(i(Vamp), 0) * u(v(xdut.mpg_a) - v(RAILP) + 0.3)
Bvhe nvhe 0   V = v(xdut.vh) - max(v(RAILP), v(vddp))
Bmpe nmpe 0   V = v(xdut.mpg_a) - v(xdut.vh)
Ermo rmo  0   RAILP 0 1
Vrm3 rmo  rm3 0.3
Bvh2 vh2  0   V = v(xdut.vh) - 0.5 * v(vddp)

* 100 ps step: against 20 ps at tt, q4_rel_pc moved 0.07 %, vh_err_mv 0.004 mV and
* the shifter's delays at most 1 %, at a quarter of the CPU time (design notes)
.tran 100p 3000n

* --- Charge a phase into the 1.1 V rail ---------------------------------------
.meas tran qi4           integ i(Vmr) from=1800n to=2300n
.meas tran q4_rel_pc     param='qi4/20*1e12'
.meas tran qrvc          integ v(nrvc) from=1800n to=2300n
.meas tran qrev_close_pc param='-qrvc/10*1e12'

* --- MP off to pull-down firing -----------------------------------------------
.meas tran tmo         when v(xdut.mpg_a)=v(rm3) rise=1 td=2000n
.meas tran tpd         when v(xdut.xsa.pdg)=0.3 rise=1 td=2000n
.meas tran mpoff_pd_ns param='(tpd-tmo)*1e9'

* --- MP gate drive delays at VH = 1.5 V ---------------------------------------
* CKA to the middle of the gate's swing, VH - VDD/2
.meas tran tcr          when v(CKA)=0.75 rise=1 td=2000n
.meas tran tgf          when v(xdut.mpg_a)=v(vh2) fall=1 td=2000n
.meas tran tcf          when v(CKA)=0.75 fall=1 td=2000n
.meas tran tgr          when v(xdut.mpg_a)=v(vh2) rise=1 td=2000n
.meas tran shift_on_ns  param='(tgf-tcr)*1e9'
.meas tran shift_off_ns param='(tgr-tcf)*1e9'

* --- Precharge at CKA's opening -----------------------------------------------
.meas tran ta             find v(xdut.t_a) when v(CKA)=0.75 rise=1 td=2000n
.meas tran vd             find v(vddp) when v(CKA)=0.75 rise=1 td=2000n
.meas tran t_precharge_mv param='(vd-ta)*1e3'

* --- VH against the higher supply ---------------------------------------------
.meas tran vhr         find v(nvhe) at=1500n
.meas tran vh_rel_mv   param='vhr*1e3'
.meas tran vhe_min     min v(nvhe) from=1000n to=3000n
.meas tran vhe_max     max v(nvhe) from=1000n to=3000n
.meas tran vhe_cross   min v(nvhe) from=2300n to=3000n
.meas tran vh_err_mv   param='vhe_min*1e3'
.meas tran vh_over_mv  param='vhe_max*1e3'
.meas tran vh_cross_mv param='vhe_cross*1e3'

* --- MP's gate against VH and VSS, from release -------------------------------
.meas tran mpge_max    max v(nmpe) from=1000n to=3000n
.meas tran mpg_min     min v(xdut.mpg_a) from=1000n to=3000n
.meas tran mpg_over_mv param='mpge_max*1e3'
.meas tran mpg_low_mv  param='mpg_min*1e3'
.end
