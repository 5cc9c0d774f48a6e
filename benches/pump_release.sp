pump_release: pump_core with clkgen and bias at the warm-up release (F7)
* VDD ramps from 0 to the release level vrel = 1.5 V in 1 us with HOLD = 1 (warm-up:
* nothing pumps); RAIL is 200 pF held at 1.1 V by a source behind 50 ohm, as at the
* release at ss_cold (VDD 1.5 V, RAIL about a diode below). HOLD falls 1.5 ns after the
* CLK edge at 1.5 us with EN = 1111 (seg_ctrl's code for a low rail): the level shifters
* run from VH = VDD = 1.5 V. From 2.3 to 2.8 us the rail source ramps to 2.0 V
* (1.8 mV/ns, over twice the start-up's slope), so RAIL crosses VDD and VH's selector
* must change over.
* vrel = min(vdd, 1.5): 1.5 V at every corner (the corners' vdd are 1.62..1.98 V).
* Side A's pass switch and pull-down are observed through replicas, as in pump_phase
* (MP pfet_g5v0d10v5 W 20 / L 0.5, pull-down nfet_01v8 W 14 / L 0.15; keep them equal
* to ip/pump_core.spice).
* Prints: q4_rel_pc (net charge a phase into the 1.1 V rail, 1.8..2.3 us), qrev_close_pc
* (reverse charge through MP_A after its gate passed RAIL - 0.3 V, a side-A phase),
* mpoff_pd_ns, shift_on_ns, shift_off_ns (CKA edge to MP gate at VH/2, VH = 1.5 V),
* t_precharge_mv (VDD - T_A at CKA's opening), vh_rel_mv (VH - max(RAIL, VDD) at the
* release), vh_err_mv / vh_over_mv (lowest and highest of it from 1.0 to 3.0 us, the
* crossing included), vh_cross_mv (lowest during the crossing, 2.3..3.0 us).

.param vrel = {min(vdd, 1.5)}
Vdd VDDS 0 PWL(0 0 1u {vrel})
Rdd VDDS VDD 1
Vmp VDD vddp 0

Vclk CLKS 0 PULSE(0 {vrel} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Xclk VDD 0 CLK CKA CKB CK2 CKS clkgen
CL2 CK2 0 15f
CLS CKS 0 90f

Vref VREFS 0 {vref}
Rref VREFS VREF 5k
Xbias VDD 0 VREF IBP bias

* rail: 200 pF and a source at 1.1 V behind 50 ohm, ramped to 2.0 V from 2.3 to 2.8 us
Vmr RAILP RAIL 0
Crail RAIL 0 200p
Rrs RAIL RSRC 50
Vrail RSRC 0 PWL(0 1.1 2.3u 1.1 2.8u 2.0)

* HOLD and EN1..EN4 at VDD level (they follow the supply ramp), 0.2 ns edges, 1 kohm
Vh1 HOLDS 0 PWL(0 0 1u {vrel} 1501.5n {vrel} 1501.7n 0)
Rh1 HOLDS HOLD 1k
Ve1 ENS 0 PWL(0 0 1u {vrel})
Re1 ENS EN1 1k
Re2 ENS EN2 1k
Re3 ENS EN3 1k
Re4 ENS EN4 1k

Xdut vddp 0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBP pump_core

* --- replicas of side A's pass switch and pull-down (bench instruments) ---
Ert rt 0 xdut.t_a 0 1
Erg rg 0 xdut.xsa.mpg 0 1
Erw rw 0 xdut.xsa.wl 0 1
Err rr 0 RAILP 0 1
Xrmp rrm rg rt rw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
Vamp rrm rr 0

* --- derived signals (bench only) ---
Brvc nrvc 0 V = min(i(Vamp), 0) * u(v(xdut.xsa.mpg) - v(RAILP) + 0.3)
Bvhe nvhe 0 V = v(xdut.vh) - max(v(RAILP), v(vddp))
Ermo rmo 0 RAILP 0 1
Vrm3 rmo rm3 0.3
Evh2 vh2 0 xdut.vh 0 0.5

.tran 20p 3000n

* charge a phase into the 1.1 V rail at 1111 (10 periods, 20 phases)
.meas tran qi4 integ i(Vmr) from=1800n to=2300n
.meas tran q4_rel_pc param='qi4/20*1e12'
.meas tran qrvc integ v(nrvc) from=1800n to=2300n
.meas tran qrev_close_pc param='-qrvc/10*1e12'

* MP off (gate >= RAIL - 0.3 V) to the pull-down's gate at 0.3 V, side A
.meas tran tmo when v(xdut.xsa.mpg)=v(rm3) rise=1 td=2000n
.meas tran tpd when v(xdut.xsa.pdg)=0.3 rise=1 td=2000n
.meas tran mpoff_pd_ns param='(tpd-tmo)*1e9'

* level shifter delays at VH = 1.5 V
.meas tran tcr when v(CKA)=0.75 rise=1 td=2000n
.meas tran tgf when v(xdut.xsa.mpg)=v(vh2) fall=1 td=2000n
.meas tran tcf when v(CKA)=0.75 fall=1 td=2000n
.meas tran tgr when v(xdut.xsa.mpg)=v(vh2) rise=1 td=2000n
.meas tran shift_on_ns param='(tgf-tcr)*1e9'
.meas tran shift_off_ns param='(tgr-tcf)*1e9'

* T_A at CKA's opening against VDD
.meas tran ta find v(xdut.t_a) when v(CKA)=0.75 rise=1 td=2000n
.meas tran vd find v(vddp) when v(CKA)=0.75 rise=1 td=2000n
.meas tran t_precharge_mv param='(vd-ta)*1e3'

* VH against the higher supply
.meas tran vhr find v(nvhe) at=1500n
.meas tran vh_rel_mv param='vhr*1e3'
.meas tran vhe_min min v(nvhe) from=1000n to=3000n
.meas tran vhe_max max v(nvhe) from=1000n to=3000n
.meas tran vhe_cross min v(nvhe) from=2300n to=3000n
.meas tran vh_err_mv param='vhe_min*1e3'
.meas tran vh_over_mv param='vhe_max*1e3'
.meas tran vh_cross_mv param='vhe_cross*1e3'
.end
