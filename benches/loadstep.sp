loadstep: 10 to 100 uA and back (10 ns edges) under a 100 mV 1 MHz square on VDD
* ==============================================================================
* loadstep: rail under a load step and supply square
* ==============================================================================
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc
.include $ROOT/benches/common/trace.inc
.include $ROOT/benches/common/numerics.inc

* --- Supply -------------------------------------------------------------------
* keeps the square inside 1.62..1.98 V
.param vlo = {min(max(vdd - 0.05, 1.62), 1.88)}
* warm-up start at 1.30 V, then vlo
Vdd   VDDM 0    PWL(0 1.30 50n 1.30 250n {vlo})
* 100 mV peak-to-peak square from 0.5 us
Vsq   VDDS VDDM PULSE(0 0.1 0.5u 1n 1n 499n 1u)

* --- Load ---------------------------------------------------------------------
* up at 2 us, down at 3.5 us
Iload 0    IREF PWL(0 10u 2u 10u 2.01u 100u 3.5u 100u 3.51u 10u)

.ic v(RAIL)=2.8
.save v(RAIL) v(VDD) i(Vdd)
.tran 5n 5u

* --- Rail from 1.5 to 5 us ----------------------------------------------------
.meas tran rail_min min v(RAIL) from=1.5u to=5u
.meas tran rail_max max v(RAIL) from=1.5u to=5u
.end
