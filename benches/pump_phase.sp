pump_phase: pump_core with clkgen and bias; charge per phase for each enable code
* The rail is 200 pF plus a stiff 2.8 V source behind 50 ohm, so it stays at 2.80 V and
* the charge the pump delivers per phase is the integral of the current out of the
* pump's RAIL pin (ammeter Vmr) over whole clock periods, divided by the phases.
* The enable code steps 0000, 1000, 1100, 1111 (HOLD = 1 for the first period), each
* switched 1.5 ns after a CLK rising edge (seg_ctrl settles <= 1.5 ns after CK2):
*   0000: 51.5..301.5 ns     measured 100..300 ns   (4 periods, 8 phases)
*   1000: 301.5..1001.5 ns   measured 500..1000 ns  (10 periods, 20 phases)
*   1100: 1001.5..1701.5 ns  measured 1200..1700 ns
*   1111: 1701.5..2401.5 ns  measured 1900..2400 ns
* Side A's pass switch and bottom-plate pull-down are observed through replicas: bench
* E-sources copy their terminal voltages onto equal devices (same type and size as in
* ip/pump_core.spice: MP pfet_g5v0d10v5 W 20 / L 0.5, pull-down nfet_01v8 W 14 / L 0.15;
* keep them equal) whose currents pass through ammeters. The E-sources draw nothing.
* Prints: q0_pc q1_pc q2_pc q4_pc (net charge into RAIL a phase), qrev_pc (charge from
* RAIL back through MP_A a phase, all of it, at 1100), qrev_close_pc (the part of it that
* flows after MP_A's gate has risen past RAIL - 0.3 V, F1), mpoff_pd_ns (worst over the
* three codes: pull-down gate at 0.3 V minus MP gate at RAIL - 0.3 V), t_precharge_mv
* (VDD - T_A at CKA's opening, worst of 1100 and 1111), qpd_pc / qpd_pct (pull-down
* charge inside a driven window at 1100, and as % of one segment's net share q2/2),
* vh_err_mv / vh_over_mv (VH - max(RAIL, VDD), lowest and highest after the first 100 ns),
* idd_ua (pump core + bias at 1100), idd0_ua (the same at 0000), idd_clk_ua (clkgen),
* shift_on_ns / shift_off_ns (CKA edge to MP gate at VH/2), bhead_mv (VDD - peak of B_A
* at 1100: the segments' headroom), boost_after_b_ns (MN_A's gate boost starts after B_A
* has fallen below 0.1 V: must be > 0) and boost_end_ns (it has ended, GN_A back under
* VDD + 0.2 V, before CKA opens: must be > 0), at 1100.

Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
* ammeters on each block's supply pin
Vmp VDD vddp 0
Vmb VDD vddb 0
Vmc VDD vddc 0

* clock: 0..VDD square, 1 ns edges, 200 ohm
Vclk CLKS 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Xclk vddc 0 CLK CKA CKB CK2 CKS clkgen
* CK2 and CKS loads: six seg_ctrl flop clocks, three StrongARM tails and resets
CL2 CK2 0 15f
CLS CKS 0 90f

* reference 1.2 V behind 5 kohm
Vref VREFS 0 {vref}
Rref VREFS VREF 5k
Xbias vddb 0 VREF IBP bias

* rail: 200 pF and a stiff 2.8 V source behind 50 ohm
Vmr RAILP RAIL 0
Crail RAIL 0 200p
Rrs RAIL RSRC 50
Vrail RSRC 0 2.8

* enables and HOLD: 0..VDD, 0.2 ns edges, behind 1 kohm (seg_ctrl's kit cells)
Vh1 HOLDS 0 PWL(0 {vdd} 51.5n {vdd} 51.7n 0)
Rh1 HOLDS HOLD 1k
Ve1 EN1S 0 PWL(0 0 301.5n 0 301.7n {vdd})
Re1 EN1S EN1 1k
Ve2 EN2S 0 PWL(0 0 1001.5n 0 1001.7n {vdd})
Re2 EN2S EN2 1k
Ve3 EN3S 0 PWL(0 0 1701.5n 0 1701.7n {vdd})
Re3 EN3S EN3 1k
Ve4 EN4S 0 PWL(0 0 1701.5n 0 1701.7n {vdd})
Re4 EN4S EN4 1k

Xdut vddp 0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBP pump_core

* --- replicas of side A's pass switch and pull-down (bench instruments) ---
Ert rt 0 xdut.t_a 0 1
Erg rg 0 xdut.xsa.mpg 0 1
Erw rw 0 xdut.xsa.wl 0 1
Err rr 0 RAILP 0 1
Xrmp rrm rg rt rw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
* i(Vamp) > 0: MP_A delivers into RAIL; < 0: RAIL flows back into T_A
Vamp rrm rr 0
Erb rb 0 xdut.xsa.bp 0 1
Erp rp 0 xdut.xsa.pdg 0 1
Xrpd rbm rp 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* i(Vapd) > 0: the pull-down sinks current from B_A
Vapd rb rbm 0

* --- loss-table replicas, side A and the VH selector (bench instruments) ---
Evdr vdr 0 vddp 0 1
* boost driver's pull-up (pfet_01v8 W 8 / L 0.15): i(Vabo) > 0 from VDD into bst_A
Ebsb rbsb 0 xdut.xsa.bstb 0 1
Ebst rbst 0 xdut.xsa.bst 0 1
Xrbo rbo rbsb vdr vdr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vabo rbo rbst 0
* VH selector's RAIL switch (pfet_g5v0d10v5 W 60 / L 0.5): i(Vavh) > 0 from RAIL into VH
Evhg rvhg 0 xdut.xvh.cmpb 0 1
Evhn rvh 0 xdut.vh 0 1
Xrvh rvs rvhg rr rvh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
Vavh rvs rvh 0

* --- derived signals for the measures (bench only) ---
* reverse current through MP_A, all of it and after MP_A's gate passed RAIL - 0.3 V
Brev nrev 0 V = min(i(Vamp), 0)
Brvc nrvc 0 V = min(i(Vamp), 0) * u(v(xdut.xsa.mpg) - v(RAILP) + 0.3)
* pull-down current while CKA is open
Bpdw npdw 0 V = i(Vapd) * u(v(CKA) - {vdd/2})
* VH against the higher supply, at the pump core's pins
Bvhe nvhe 0 V = v(xdut.vh) - max(v(RAILP), v(vddp))
* thresholds for timing
Ermo rmo 0 RAILP 0 1
Vrm3 rmo rm3 0.3
Evh2 vh2 0 xdut.vh 0 0.5
Evdp vdp 0 vddp 0 1
Vvd2 vdp2 vdp 0.2

.tran 20p 2400n

* charge per phase into RAIL, net
.meas tran qi0 integ i(Vmr) from=100n to=300n
.meas tran qi1 integ i(Vmr) from=500n to=1000n
.meas tran qi2 integ i(Vmr) from=1200n to=1700n
.meas tran qi4 integ i(Vmr) from=1900n to=2400n
.meas tran q0_pc param='qi0/8*1e12'
.meas tran q1_pc param='qi1/20*1e12'
.meas tran q2_pc param='qi2/20*1e12'
.meas tran q4_pc param='qi4/20*1e12'

* reverse charge through MP_A, per side-A phase (10 phases in 1200..1700 ns)
.meas tran qrv integ v(nrev) from=1200n to=1700n
.meas tran qrvc integ v(nrvc) from=1200n to=1700n
.meas tran qrev_pc param='-qrv/10*1e12'
.meas tran qrev_close_pc param='-qrvc/10*1e12'
.meas tran qfw integ i(Vamp) from=1200n to=1700n
.meas tran qmpa_pc param='qfw/10*1e12'

* loss table at 1000 (the 100 uA operating point), side A, per side-A phase
* (10 in 500..1000 ns): segment charge into B (over whole periods it equals what the
* pull-down takes out of B), MP's net charge into RAIL (over whole periods it equals
* MN's precharge into T), the lift (segment charge that never reaches RAIL: B's and T's
* parasitics, and the charge that flows back through MP at the opening),
* the boost driver's charge, VH's draw from RAIL (both sides, per phase of either side),
* the pull-down's in-window charge, the pump core's whole draw from VDD
.meas tran lqs integ i(Vapd) from=500n to=1000n
.meas tran lqm integ i(Vamp) from=500n to=1000n
.meas tran lqr integ v(nrev) from=500n to=1000n
.meas tran lqb integ i(Vabo) from=500n to=1000n
.meas tran lqv integ i(Vavh) from=500n to=1000n
.meas tran lqp integ v(npdw) from=500n to=1000n
.meas tran lqd integ i(Vmp) from=500n to=1000n
.meas tran lqk integ i(Vmb) from=500n to=1000n
.meas tran lqc integ i(Vmc) from=500n to=1000n
.meas tran loss_seg_pc param='lqs/10*1e12'
.meas tran loss_mp_pc param='lqm/10*1e12'
.meas tran loss_lift_pc param='(lqs-lqm)/10*1e12'
.meas tran loss_rev_pc param='-lqr/10*1e12'
.meas tran loss_boost_pc param='lqb/10*1e12'
.meas tran loss_vh_pc param='lqv/20*1e12'
.meas tran loss_pd_pc param='lqp/10*1e12'
.meas tran loss_core_pc param='lqd/20*1e12'
.meas tran loss_rest_pc param='lqd/20*1e12-(lqs+lqm+lqb)/10*1e12'
.meas tran idd1_core_ua param='lqd/500n*1e6'
.meas tran idd1_bias_ua param='lqk/500n*1e6'
.meas tran idd1_clk_ua param='lqc/500n*1e6'

* MP off (gate >= RAIL - 0.3 V) to pull-down firing (its gate at 0.3 V), side A
.meas tran tmo1 when v(xdut.xsa.mpg)=v(rm3) rise=1 td=900n
.meas tran tpd1 when v(xdut.xsa.pdg)=0.3 rise=1 td=900n
.meas tran tmo2 when v(xdut.xsa.mpg)=v(rm3) rise=1 td=1600n
.meas tran tpd2 when v(xdut.xsa.pdg)=0.3 rise=1 td=1600n
.meas tran tmo4 when v(xdut.xsa.mpg)=v(rm3) rise=1 td=2300n
.meas tran tpd4 when v(xdut.xsa.pdg)=0.3 rise=1 td=2300n
.meas tran mpoff_pd_ns param='min(min(tpd1-tmo1, tpd2-tmo2), tpd4-tmo4)*1e9'

* T_A at CKA's opening, against VDD at the pump's pin
.meas tran ta2 find v(xdut.t_a) when v(CKA)={vdd/2} rise=1 td=1600n
.meas tran vd2 find v(vddp) when v(CKA)={vdd/2} rise=1 td=1600n
.meas tran ta4 find v(xdut.t_a) when v(CKA)={vdd/2} rise=1 td=2300n
.meas tran vd4 find v(vddp) when v(CKA)={vdd/2} rise=1 td=2300n
.meas tran t_precharge_mv param='max(vd2-ta2, vd4-ta4)*1e3'

* pull-down charge inside side A's driven windows at 1100
.meas tran qpdw integ v(npdw) from=1200n to=1700n
.meas tran qpd_pc param='qpdw/10*1e12'
.meas tran qpd_pct param='100*qpd_pc/(q2_pc/2)'

* VH error
.meas tran vhe_min min v(nvhe) from=100n to=2400n
.meas tran vhe_max max v(nvhe) from=100n to=2400n
.meas tran vh_err_mv param='vhe_min*1e3'
.meas tran vh_over_mv param='vhe_max*1e3'

* supply currents
.meas tran ipump2 avg i(Vmp) from=1200n to=1700n
.meas tran ibias2 avg i(Vmb) from=1200n to=1700n
.meas tran ipump0 avg i(Vmp) from=100n to=300n
.meas tran ibias0 avg i(Vmb) from=100n to=300n
.meas tran iclk avg i(Vmc) from=1200n to=1700n
.meas tran idd_ua param='(ipump2+ibias2)*1e6'
.meas tran idd0_ua param='(ipump0+ibias0)*1e6'
.meas tran idd_clk_ua param='iclk*1e6'

* level shifter delay, side A at 1100: CKA at VDD/2 to MP's gate at VH/2
.meas tran tcr when v(CKA)={vdd/2} rise=1 td=1600n
.meas tran tgf when v(xdut.xsa.mpg)=v(vh2) fall=1 td=1600n
.meas tran tcf when v(CKA)={vdd/2} fall=1 td=1600n
.meas tran tgr when v(xdut.xsa.mpg)=v(vh2) rise=1 td=1600n
.meas tran shift_on_ns param='(tgf-tcr)*1e9'
.meas tran shift_off_ns param='(tgr-tcf)*1e9'

* segments' headroom: VDD - peak of B_A at 1100
.meas tran bpk max v(xdut.xsa.bp) from=1200n to=1700n
.meas tran vdavg avg v(vddp) from=1200n to=1700n
.meas tran bhead_mv param='(vdavg-bpk)*1e3'

* gate boost timing, side A at 1100: after B_A is low, ended before CKA opens
.meas tran tbl when v(xdut.xsa.bp)=0.1 fall=1 td=1600n
.meas tran tgnr when v(xdut.gn_a)=v(vdp2) rise=1 td=1600n
.meas tran tgnf when v(xdut.gn_a)=v(vdp2) fall=1 td=1640n
.meas tran tcr3 when v(CKA)={vdd/2} rise=1 td=1640n
.meas tran boost_after_b_ns param='(tgnr-tbl)*1e9'
.meas tran boost_end_ns param='(tcr3-tgnf)*1e9'
.end
