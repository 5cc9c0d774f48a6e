pump_phase: pump_core with clkgen and bias; charge per phase for each enable code
* ==============================================================================
* pump_phase: pump charge, losses and timing per code
* ==============================================================================

* --- Supply and ammeters ------------------------------------------------------
Vdd VDDS 0   {vdd}
Rdd VDDS VDD 1
* one ammeter a block
Vmp VDD vddp 0
Vmb VDD vddb 0
Vmc VDD vddc 0

* --- Clock generator ----------------------------------------------------------
Vclk CLKS 0   PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Xclk vddc 0   CLK CKA CKB CK2 CKS clkgen
* seven flop clocks, three StrongARM tails and resets
CL2 CK2 0 15f
CLS CKS 0 90f

* --- Bias ---------------------------------------------------------------------
Vref  VREFS 0    {vref}
Rref  VREFS VREF 5k
Xbias vddb  0    VREF IBA IBB bias

* --- Rail ---------------------------------------------------------------------
* 200 pF, a stiff 2.8 V behind 50 ohm
Vmr   RAILP RAIL 0
Crail RAIL  0    200p
Rrs   RAIL  RSRC 50
Vrail RSRC  0    2.8

* --- Enables and HOLD ---------------------------------------------------------
* codes switch 1.5 ns after a CLK rising edge
Vh1 HOLDS 0    PWL(0 {vdd} 51.5n {vdd} 51.7n 0)
Rh1 HOLDS HOLD 1k
Ve1 EN1S  0    PWL(0 0 301.5n 0 301.7n {vdd})
Re1 EN1S  EN1  1k
Ve2 EN2S  0    PWL(0 0 1001.5n 0 1001.7n {vdd})
Re2 EN2S  EN2  1k
Ve3 EN3S  0    PWL(0 0 1701.5n 0 1701.7n {vdd})
Re3 EN3S  EN3  1k
Ve4 EN4S  0    PWL(0 0 1701.5n 0 1701.7n {vdd})
Re4 EN4S  EN4  1k

* --- Pump core ----------------------------------------------------------------
Xdut vddp 0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB pump_core

* --- Replicas of side A's pass switch and pull-down ---------------------------
* Keep them equal to MP and the pull-down in the pump core.
Ert  rt  0  xdut.t_a 0 1
Erg  rg  0  xdut.mpg_a 0 1
Erw  rw  0  xdut.xsa.wl 0 1
Err  rr  0  RAILP 0 1
Xrmp rrm rg rt rw sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
* positive: MP_A delivers into RAIL
Vamp rrm rr 0
Erb  rb  0  xdut.xsa.bp 0 1
Erp  rp  0  xdut.xsa.pdg 0 1
Xrpd rbm rp 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* positive: the pull-down sinks from B_A
Vapd rb rbm 0

* --- Loss-table replicas ------------------------------------------------------
Evdr vdr 0 vddp 0 1
* boost driver's pull-up, positive into bst_A
Ebsb rbsb 0    xdut.xsa.bstb 0 1
Ebst rbst 0    xdut.xsa.bst 0 1
Xrbo rbo  rbsb vdr vdr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vabo rbo  rbst 0
* VH selector's RAIL switch, positive into VH
Evhg rvhg 0    xdut.rlow 0 1
Evhn rvh  0    xdut.vh 0 1
Xrvh rvs  rvhg rr rvh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
Vavh rvs  rvh  0

* --- Derived signals ----------------------------------------------------------
* reverse current through MP_A, all and after closing
Brev nrev 0 V = min(i(Vamp), 0)
Brvc nrvc 0 V = min(i(Vamp), 0) * u(v(xdut.mpg_a) - v(RAILP) + 0.3)
* pull-down current while CKA is open
Bpdw npdw 0 V = i(Vapd) * u(v(CKA) - {vdd/2})
* VH against the higher supply, at the pump core's pins
Bvhe nvhe 0 V = v(xdut.vh) - max(v(RAILP), v(vddp))
* MP_A's gate above VH
Bmpe nmpe 0 V = v(xdut.mpg_a) - v(xdut.vh)
* thresholds for timing
Ermo rmo  0   RAILP 0 1
Vrm3 rmo  rm3 0.3
Bvh2 vh2  0   V = v(xdut.vh) - 0.5 * v(vddp)
Evdp vdp  0   vddp 0 1
Vvd2 vdp2 vdp 0.2

.tran 20p 2400n

* --- Net charge a phase -------------------------------------------------------
.meas tran qi0   integ i(Vmr) from=100n to=300n
.meas tran qi1   integ i(Vmr) from=500n to=1000n
.meas tran qi2   integ i(Vmr) from=1200n to=1700n
.meas tran qi4   integ i(Vmr) from=1900n to=2400n
.meas tran q0_pc param='qi0/8*1e12'
.meas tran q1_pc param='qi1/20*1e12'
.meas tran q2_pc param='qi2/20*1e12'
.meas tran q4_pc param='qi4/20*1e12'

* --- Reverse charge through MP_A ----------------------------------------------
* per side-A phase
.meas tran qrv           integ v(nrev) from=1200n to=1700n
.meas tran qrvc          integ v(nrvc) from=1200n to=1700n
.meas tran qrev_pc       param='-qrv/10*1e12'
.meas tran qrev_close_pc param='-qrvc/10*1e12'
.meas tran qfw           integ i(Vamp) from=1200n to=1700n
.meas tran qmpa_pc       param='qfw/10*1e12'

* --- Loss table at 1000 -------------------------------------------------------
* per side-A phase; VH's draw per phase of either side
.meas tran lqs           integ i(Vapd) from=500n to=1000n
.meas tran lqm           integ i(Vamp) from=500n to=1000n
.meas tran lqr           integ v(nrev) from=500n to=1000n
.meas tran lqb           integ i(Vabo) from=500n to=1000n
.meas tran lqv           integ i(Vavh) from=500n to=1000n
.meas tran lqp           integ v(npdw) from=500n to=1000n
.meas tran lqd           integ i(Vmp) from=500n to=1000n
.meas tran lqk           integ i(Vmb) from=500n to=1000n
.meas tran lqc           integ i(Vmc) from=500n to=1000n
.meas tran loss_seg_pc   param='lqs/10*1e12'
.meas tran loss_mp_pc    param='lqm/10*1e12'
.meas tran loss_lift_pc  param='(lqs-lqm)/10*1e12'
.meas tran loss_rev_pc   param='-lqr/10*1e12'
.meas tran loss_boost_pc param='lqb/10*1e12'
.meas tran loss_vh_pc    param='lqv/20*1e12'
.meas tran loss_pd_pc    param='lqp/10*1e12'
.meas tran loss_core_pc  param='lqd/20*1e12'
.meas tran loss_rest_pc  param='lqd/20*1e12-(lqs+lqm+lqb)/10*1e12'
.meas tran idd1_core_ua  param='lqd/500n*1e6'
.meas tran idd1_bias_ua  param='lqk/500n*1e6'
.meas tran idd1_clk_ua   param='lqc/500n*1e6'

* --- MP off to pull-down firing -----------------------------------------------
.meas tran tmo1        when v(xdut.mpg_a)=v(rm3) rise=1 td=900n
.meas tran tpd1        when v(xdut.xsa.pdg)=0.3 rise=1 td=900n
.meas tran tmo2        when v(xdut.mpg_a)=v(rm3) rise=1 td=1600n
.meas tran tpd2        when v(xdut.xsa.pdg)=0.3 rise=1 td=1600n
.meas tran tmo4        when v(xdut.mpg_a)=v(rm3) rise=1 td=2300n
.meas tran tpd4        when v(xdut.xsa.pdg)=0.3 rise=1 td=2300n
.meas tran mpoff_pd_ns param='min(min(tpd1-tmo1, tpd2-tmo2), tpd4-tmo4)*1e9'

* --- Precharge at CKA's opening -----------------------------------------------
.meas tran ta2            find v(xdut.t_a) when v(CKA)={vdd/2} rise=1 td=1600n
.meas tran vd2            find v(vddp) when v(CKA)={vdd/2} rise=1 td=1600n
.meas tran ta4            find v(xdut.t_a) when v(CKA)={vdd/2} rise=1 td=2300n
.meas tran vd4            find v(vddp) when v(CKA)={vdd/2} rise=1 td=2300n
.meas tran t_precharge_mv param='max(vd2-ta2, vd4-ta4)*1e3'

* --- Pull-down charge in the driven window ------------------------------------
.meas tran qpdw    integ v(npdw) from=1200n to=1700n
.meas tran qpd_pc  param='qpdw/10*1e12'
.meas tran qpd_pct param='100*qpd_pc/(q2_pc/2)'

* --- VH error -----------------------------------------------------------------
.meas tran vhe_min    min v(nvhe) from=100n to=2400n
.meas tran vhe_max    max v(nvhe) from=100n to=2400n
.meas tran vh_err_mv  param='vhe_min*1e3'
.meas tran vh_over_mv param='vhe_max*1e3'

* --- MP's gate against VH and VSS ---------------------------------------------
* coupled drive: never above VH, never below 0
.meas tran mpge_max    max v(nmpe) from=100n to=2400n
.meas tran mpg_min     min v(xdut.mpg_a) from=100n to=2400n
.meas tran mpg_over_mv param='mpge_max*1e3'
.meas tran mpg_low_mv  param='mpg_min*1e3'

* --- Supply currents ----------------------------------------------------------
.meas tran ipump2     avg i(Vmp) from=1200n to=1700n
.meas tran ibias2     avg i(Vmb) from=1200n to=1700n
.meas tran ipump0     avg i(Vmp) from=100n to=300n
.meas tran ibias0     avg i(Vmb) from=100n to=300n
.meas tran iclk       avg i(Vmc) from=1200n to=1700n
.meas tran idd_ua     param='(ipump2+ibias2)*1e6'
.meas tran idd0_ua    param='(ipump0+ibias0)*1e6'
.meas tran idd_clk_ua param='iclk*1e6'

* --- MP gate drive delay ------------------------------------------------------
* CKA to the middle of the gate's swing, VH - VDD/2
.meas tran tcr          when v(CKA)={vdd/2} rise=1 td=1600n
.meas tran tgf          when v(xdut.mpg_a)=v(vh2) fall=1 td=1600n
.meas tran tcf          when v(CKA)={vdd/2} fall=1 td=1600n
.meas tran tgr          when v(xdut.mpg_a)=v(vh2) rise=1 td=1600n
.meas tran shift_on_ns  param='(tgf-tcr)*1e9'
.meas tran shift_off_ns param='(tgr-tcf)*1e9'

* --- Segments' headroom -------------------------------------------------------
.meas tran bpk      max v(xdut.xsa.bp) from=1200n to=1700n
.meas tran vdavg    avg v(vddp) from=1200n to=1700n
.meas tran bhead_mv param='(vdavg-bpk)*1e3'

* --- Gate boost timing --------------------------------------------------------
* starts after B_A is low, ends before CKA opens
.meas tran tbl              when v(xdut.xsa.bp)=0.1 fall=1 td=1600n
.meas tran tgnr             when v(xdut.gn_a)=v(vdp2) rise=1 td=1600n
.meas tran tgnf             when v(xdut.gn_a)=v(vdp2) fall=1 td=1640n
.meas tran tcr3             when v(CKA)={vdd/2} rise=1 td=1640n
.meas tran boost_after_b_ns param='(tgnr-tbl)*1e9'
.meas tran boost_end_ns     param='(tcr3-tgnf)*1e9'
.end
