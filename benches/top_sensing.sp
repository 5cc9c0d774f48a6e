top_sensing: the whole IP with the rail held at 2.775, 2.825 and 2.875 V; comparator decisions
* ==============================================================================
* top_sensing: comparator decisions at three rail levels
* ==============================================================================
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/trace.inc
.include $ROOT/benches/common/numerics.inc

* --- Supply, clock and reference ----------------------------------------------
* warm-up start at 1.30 V: every latch starts defined
Vdd   VDDS 0    PWL(0 1.30 50n 1.30 250n {vdd})
Rdd   VDDS VDD  1
Vclku CLKU 0    PULSE(0 1 0 1n 1n {0.5/fclk-1n} {1/fclk})
Bclk  CLKS 0    V = v(VDDS) * v(CLKU)
Rclk  CLKS CLK  200
Vref  VREFS 0   {vref}
Rref  VREFS VREF 5k

* --- Rail ---------------------------------------------------------------------
* midway between the trips, 25 mV from each; 10 ohm with the 200 pF, a 2 ns time
* constant (arithmetic, not a measured recovery)
Vrail RAILS 0    PWL(0 2.775 400n 2.775 420n 2.825 700n 2.825 720n 2.875)
Rrail RAILS RSNK 10
* ammeter, as the load's in the other whole-IP decks
Vsink RAIL  RSNK 0
Crail RAIL  0    200p

Xdut VDD 0 CLK VREF RAIL codalift

.save v(RAIL) v(xdut.C275) v(xdut.C280) v(xdut.C285)
.tran 5n 1000n

* --- Decisions at the end of each level ---------------------------------------
.meas tran d275_a find v(xdut.C275) at=390n
.meas tran d280_a find v(xdut.C280) at=390n
.meas tran d285_a find v(xdut.C285) at=390n
.meas tran d275_b find v(xdut.C275) at=690n
.meas tran d280_b find v(xdut.C280) at=690n
.meas tran d285_b find v(xdut.C285) at=690n
.meas tran d275_c find v(xdut.C275) at=990n
.meas tran d280_c find v(xdut.C280) at=990n
.meas tran d285_c find v(xdut.C285) at=990n
* expected: 100 at 2.775 V, 110 at 2.825 V, 111 at 2.875 V
.meas tran wrong_bits param='(d275_a < vdd/2 ? 1 : 0) + (d280_a > vdd/2 ? 1 : 0) + (d285_a > vdd/2 ? 1 : 0)
+ + (d275_b < vdd/2 ? 1 : 0) + (d280_b < vdd/2 ? 1 : 0) + (d285_b > vdd/2 ? 1 : 0)
+ + (d275_c < vdd/2 ? 1 : 0) + (d280_c < vdd/2 ? 1 : 0) + (d285_c < vdd/2 ? 1 : 0)'
.end
