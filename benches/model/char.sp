model_char: block runs that give the rail model its parameters
* ==============================================================================
* model_char: segment charge, losses and timing at one corner
* ==============================================================================

* --- Supply, clock, reference -------------------------------------------------
* VDD steps by dvdd for the last three points (the charge's supply slope)
.param dvdd = {vdd < 1.9 ? 0.1 : -0.1}
Vdd  VDDS 0  PWL(0 {vdd} 1601.5n {vdd} 1621.5n {vdd+dvdd})
Rdd  VDDS VDD 1
Vclk CLKS 0  PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Vref VREFS 0 {vref}
Rref VREFS VREF 5k

* --- Supply ammeters, one a block group ----------------------------------------
Vmp  VDD vdd_pump  0
Vmb  VDD vdd_bias  0
Vmc  VDD vdd_clk   0
Vms  VDD vdd_sa    0
Vmw  VDD vdd_warm  0
Vmg  VDD vdd_logic 0

* --- Blocks --------------------------------------------------------------------
Xclk  vdd_clk   0 CLK CKA CKB CK2 CKS clkgen
Xbias vdd_bias  0 VREF IBA IBB bias
Xpump vdd_pump  0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB pump_core
Xdiv  RAILD VREF 0 T275 T280 T285 R275 R280 R285 divider
Xc275 vdd_sa    0 CKS T275 R275 C275 strongarm
Xc280 vdd_sa    0 CKS T280 R280 C280 strongarm
Xc285 vdd_sa    0 CKS T285 R285 C285 strongarm
Xwarm vdd_warm  0 VREF WARM warmup
Xseg  vdd_logic 0 CK2 0 C275 C280 C285 LEN1 LEN2 LEN3 LEN4 LHOLD seg_ctrl
* seg_ctrl's outputs carry their wire loads; the pump takes the bench's code
CL1  LEN1  0 20f
CL2  LEN2  0 20f
CL3  LEN3  0 20f
CL4  LEN4  0 20f
CLH  LHOLD 0 20f

* --- Rail: levels behind 50 ohm, 200 pF, the load sink ------------------------
* point:  0    1    2    3    4    5    6    7    8    9    10   11   12
* code:   0    1    1    1    2    2    2    4    4    4    4    2    1
* rail:   2.80 2.80 2.85 2.75 2.75 2.80 2.85 2.80 2.75 2.70 2.80 2.80 2.80
Vmr   RAILP RAIL 0
Vmd   RAIL  RAILD 0
Crail RAIL 0 200p
Rrs   RAIL RSRC 50
Vrail RSRC 0 PWL(0 2.80
+ 401.5n  2.80  421.5n  2.85  551.5n  2.85  571.5n  2.75
+ 851.5n  2.75  871.5n  2.80  1001.5n 2.80  1021.5n 2.85
+ 1151.5n 2.85  1171.5n 2.80  1301.5n 2.80  1321.5n 2.75
+ 1451.5n 2.75  1471.5n 2.70  1601.5n 2.70  1621.5n 2.80)
Iload 0 IREF 100u
Xms_d IREF IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
Xms_o SNK  IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
Vsink RAIL SNK 0

* --- Enable code and HOLD, 0.2 ns edges behind 1 kohm ---------------------------
Vh  HOLDS 0 PWL(0 {vdd} 51.5n {vdd} 51.7n 0)
Rh  HOLDS HOLD 1k
Ve1 EN1S  0 PWL(0 0 251.5n 0 251.7n {vdd})
Re1 EN1S  EN1 1k
Ve2 EN2S  0 PWL(0 0 701.5n 0 701.7n {vdd} 1901.5n {vdd} 1901.7n 0)
Re2 EN2S  EN2 1k
Ve3 EN3S  0 PWL(0 0 1151.5n 0 1151.7n {vdd} 1751.5n {vdd} 1751.7n 0)
Re3 EN3S  EN3 1k
Ve4 EN4S  0 PWL(0 0 1151.5n 0 1151.7n {vdd} 1751.5n {vdd} 1751.7n 0)
Re4 EN4S  EN4 1k

.tran 100p 2050n

* --- Net charge into the rail a phase, each point ------------------------------
.meas tran qr0  integ i(Vmr) from=0150n to=0250n
.meas tran qr1  integ i(Vmr) from=0300n to=0400n
.meas tran qr2  integ i(Vmr) from=0450n to=0550n
.meas tran qr3  integ i(Vmr) from=0600n to=0700n
.meas tran qr4  integ i(Vmr) from=0750n to=0850n
.meas tran qr5  integ i(Vmr) from=0900n to=1000n
.meas tran qr6  integ i(Vmr) from=1050n to=1150n
.meas tran qr7  integ i(Vmr) from=1200n to=1300n
.meas tran qr8  integ i(Vmr) from=1350n to=1450n
.meas tran qr9  integ i(Vmr) from=1500n to=1600n
.meas tran qr10 integ i(Vmr) from=1650n to=1750n
.meas tran qr11 integ i(Vmr) from=1800n to=1900n
.meas tran qr12 integ i(Vmr) from=1950n to=2050n
.meas tran q0_280_pc  param='qr0/4*1e12'
.meas tran q1_280_pc  param='qr1/4*1e12'
.meas tran q1_285_pc  param='qr2/4*1e12'
.meas tran q1_275_pc  param='qr3/4*1e12'
.meas tran q2_275_pc  param='qr4/4*1e12'
.meas tran q2_280_pc  param='qr5/4*1e12'
.meas tran q2_285_pc  param='qr6/4*1e12'
.meas tran q4_280_pc  param='qr7/4*1e12'
.meas tran q4_275_pc  param='qr8/4*1e12'
.meas tran q4_270_pc  param='qr9/4*1e12'
.meas tran q4_vdd_pc  param='qr10/4*1e12'
.meas tran q2_vdd_pc  param='qr11/4*1e12'
.meas tran q1_vdd_pc  param='qr12/4*1e12'
.meas tran dvdd_v     param='dvdd'
.meas tran vdd_v      param='vdd'
.meas tran vref_v     param='vref'

* --- Supply charge a phase of the pump core and bias, each code at 2.80 V -----
.meas tran qp0 integ i(Vmp) from=0150n to=0250n
.meas tran qp1 integ i(Vmp) from=0300n to=0400n
.meas tran qp2 integ i(Vmp) from=0900n to=1000n
.meas tran qp4 integ i(Vmp) from=1200n to=1300n
.meas tran qdd0_pc param='qp0/4*1e12'
.meas tran qdd1_pc param='qp1/4*1e12'
.meas tran qdd2_pc param='qp2/4*1e12'
.meas tran qdd4_pc param='qp4/4*1e12'

* --- Static draws: rail side at 2.80 V, supply side --------------------------
.meas tran idiv   avg i(Vmd)   from=0150n to=0400n
.meas tran isink  avg i(Vsink) from=0150n to=0400n
.meas tran ibias  avg i(Vmb)   from=0150n to=1600n
.meas tran iclk   avg i(Vmc)   from=0150n to=1600n
.meas tran isa    avg i(Vms)   from=0150n to=1600n
.meas tran iwarm  avg i(Vmw)   from=0150n to=1600n
.meas tran ilogic avg i(Vmg)   from=0150n to=1600n
.meas tran idiv_ua   param='idiv*1e6'
.meas tran isink_ua  param='isink*1e6'
.meas tran istat_ua  param='(ibias+iclk+isa+iwarm+ilogic)*1e6'

* --- Clock timing against CLK's edges ------------------------------------------
.meas tran tck_r  when v(CLK)={vdd/2} rise=3
.meas tran tcka_r when v(CKA)={vdd/2} rise=1 td=100n
.meas tran tcka_f when v(CKA)={vdd/2} fall=1 td=100n
.meas tran tcks_r when v(CKS)={vdd/2} rise=1 td=100n
.meas tran win_open_ns  param='(tcka_r-tck_r)*1e9'
.meas tran win_width_ns param='(tcka_f-tcka_r)*1e9'
.meas tran strobe_ns    param='(tcks_r-tck_r)*1e9'
.end
