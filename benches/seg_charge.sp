seg_charge: net charge a pumping phase at codes 1000, 1100 and 1111, bias and core
* ==============================================================================
* seg_charge: segment charge a pumping phase, bias to rail
* ==============================================================================

* --- Supply -------------------------------------------------------------------
Vdd VDDS 0   {vdd}
Rdd VDDS VDD 1

* --- Clock generator ----------------------------------------------------------
Vclk CLKS 0   PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200
Xclk VDD  0   CLK CKA CKB CK2 CKS clkgen
* seven flop clocks, three StrongARM tails and resets
CL2 CK2 0 15f
CLS CKS 0 90f

* --- Bias ---------------------------------------------------------------------
Vref  VREFS 0    {vref}
Rref  VREFS VREF 5k
Xbias VDD   0    VREF IBA IBB bias

* --- Rail ---------------------------------------------------------------------
* 200 pF, a stiff 2.8 V behind 50 ohm, ammeter at the pin
Vmr   RAILP RAIL 0
Crail RAIL  0    200p
Rrs   RAIL  RSRC 50
Vrail RSRC  0    2.8

* --- Enables and HOLD ---------------------------------------------------------
* HOLD for a period, then 1000, 1100 and 1111 for 100 ns each; codes switch
* 1.5 ns after a CLK rising edge
Vh1 HOLDS 0    PWL(0 {vdd} 51.5n {vdd} 51.7n 0)
Rh1 HOLDS HOLD 1k
Ve1 EN1S  0    {vdd}
Re1 EN1S  EN1  1k
Ve2 EN2S  0    PWL(0 0 151.5n 0 151.7n {vdd})
Re2 EN2S  EN2  1k
Ve3 EN3S  0    PWL(0 0 251.5n 0 251.7n {vdd})
Re3 EN3S  EN3  1k
Ve4 EN4S  0    PWL(0 0 251.5n 0 251.7n {vdd})
Re4 EN4S  EN4  1k

* --- Pump core ----------------------------------------------------------------
Xdut VDD 0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB pump_core

.tran 100p 350n

* --- Net charge a pumping phase -----------------------------------------------
* each code's second period, two phases
.meas tran qi1   integ i(Vmr) from=100n to=150n
.meas tran qi2   integ i(Vmr) from=200n to=250n
.meas tran qi4   integ i(Vmr) from=300n to=350n
.meas tran q1_pc param='qi1/2*1e12'
.meas tran q2_pc param='qi2/2*1e12'
.meas tran q4_pc param='qi4/2*1e12'

* --- Bias ---------------------------------------------------------------------
.meas tran iba_v avg v(IBA) from=300n to=350n
.meas tran ibb_v avg v(IBB) from=300n to=350n
.end
