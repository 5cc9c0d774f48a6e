en_load: charge that each segment enable and HOLD draws from its driver
* ==============================================================================
* en_load: load on EN1..EN4 and HOLD in the pump core
* ==============================================================================
.include $ROOT/ip/codalift.spice

* --- Supplies -----------------------------------------------------------------
Vdd   VDD  0   {vdd}
Vrail RAIL 0   2.8
Vref  VREFS 0  {vref}
Rref  VREFS VREF 5k
* windows closed
Vcka  CKA  0   0
Vckb  CKB  0   0

* --- Core and its bias --------------------------------------------------------
Xbias VDD 0 VREF IBA IBB bias
Xdut  VDD 0 RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB pump_core

* --- Drivers ------------------------------------------------------------------
* one input rises at a time, 100 ps edges, 20 ns apart; the ammeters give its charge
Ve1 E1 0   PWL(0 0 20n 0 20.1n {vdd})
Ve2 E2 0   PWL(0 0 40n 0 40.1n {vdd})
Ve3 E3 0   PWL(0 0 60n 0 60.1n {vdd})
Ve4 E4 0   PWL(0 0 80n 0 80.1n {vdd})
Vh  H  0   PWL(0 {vdd} 100n {vdd} 100.1n 0)
Va1 E1 EN1 0
Va2 E2 EN2 0
Va3 E3 EN3 0
Va4 E4 EN4 0
Vah H  HOLD 0

.tran 10p 110n

* --- Charge over swing --------------------------------------------------------
.meas tran q_en1  integ i(Va1) from=19.9n to=25n
.meas tran q_en2  integ i(Va2) from=39.9n to=45n
.meas tran q_en3  integ i(Va3) from=59.9n to=65n
.meas tran q_en4  integ i(Va4) from=79.9n to=85n
.meas tran q_hold integ i(Vah) from=99.9n to=105n
.meas tran c_en1_ff  param='q_en1/vdd*1e15'
.meas tran c_en2_ff  param='q_en2/vdd*1e15'
.meas tran c_en3_ff  param='q_en3/vdd*1e15'
.meas tran c_en4_ff  param='q_en4/vdd*1e15'
.meas tran c_hold_ff param='-q_hold/vdd*1e15'
.end
