core_phase: pump_core alone, net charge a phase into a 2.8 V rail at code 1100
* ==============================================================================
* core_phase: pump core charge a phase at code 1100
* ==============================================================================

* --- Supply -------------------------------------------------------------------
Vdd VDDS 0   {vdd}
Rdd VDDS VDD 1

* --- Pump windows -------------------------------------------------------------
* non-overlapping, as clkgen's at tt: open 5.2 ns after the edge, 20.6 ns each
Vcka CKAS 0   PULSE(0 {vdd} 5.2n 0.5n 0.5n 20.1n {1/fclk})
Rcka CKAS CKA 100
Vckb CKBS 0   PULSE(0 {vdd} {0.5/fclk+5.2n} 0.5n 0.5n 20.1n {1/fclk})
Rckb CKBS CKB 100

* --- Bias ---------------------------------------------------------------------
* each side's diode fed 4.3 uA, the bias block's output at tt
Iiba IBA 0   4.3u
Iibb IBB 0   4.3u

* --- Controls -----------------------------------------------------------------
* HOLD for the first period, then code 1100
Vh  HOLDS 0    PWL(0 {vdd} 51.5n {vdd} 51.7n 0)
Rh  HOLDS HOLD 1k
Ve1 EN1S  0    {vdd}
Re1 EN1S  EN1  1k
Ve2 EN2S  0    {vdd}
Re2 EN2S  EN2  1k
Ve3 EN3S  0    0
Re3 EN3S  EN3  1k
Ve4 EN4S  0    0
Re4 EN4S  EN4  1k

* --- Rail ---------------------------------------------------------------------
* 200 pF, a stiff 2.8 V behind 50 ohm, ammeter at the pin
Vmr RAILP RAIL 0
Crl RAIL  0    200p
Rrs RAIL  RSRC 50
Vrl RSRC  0    2.8

* --- Pump core ----------------------------------------------------------------
Xdut VDD 0 RAILP CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB pump_core

.tran 20p 800n

* --- Net charge a phase -------------------------------------------------------
* 10 periods, 20 phases
.meas tran qrail integ i(Vmr) from=300n to=800n
.meas tran q2_pc param='qrail/20*1e12'
.end
