regulate: the whole IP from a warm state, settled rail at {iload}
* ==============================================================================
* regulate: settled rail, supply current and efficiency
* ==============================================================================
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc

* --- Supply and load ----------------------------------------------------------
* warm-up start at 1.30 V: every latch starts defined
Vdd   VDDS 0    PWL(0 1.30 50n 1.30 250n {vdd})
* load setting, from its own source
Iload 0    IREF {iload}

.ic v(RAIL)=2.8
.save v(RAIL) v(VDD) i(Vdd) i(Vsink) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.HOLD) v(xdut.CK2)
* Integrate with gear: under the trapezoidal rule the kit flops of seg_ctrl flipped
* on numerical ringing of CK2's falling edge.
.options method=gear
.tran 5n 4.5u

* --- Window 1.5..4.5 us -------------------------------------------------------
.meas tran rail_min       min v(RAIL) from=1.5u to=4.5u
.meas tran rail_max       max v(RAIL) from=1.5u to=4.5u
.meas tran rail_mean      avg v(RAIL) from=1.5u to=4.5u
.meas tran ripple_pp      param='(rail_max-rail_min)*1000'
.meas tran idd_a          avg i(Vdd) from=1.5u to=4.5u
.meas tran idd_avg        param='-idd_a*1e6'
.meas tran pin            avg par('-v(VDD)*i(Vdd)') from=1.5u to=4.5u
.meas tran pload          avg par('v(RAIL)*i(Vsink)') from=1.5u to=4.5u
.meas tran efficiency_pct param='100*pload/pin'
.meas tran seg_mean       avg par('(v(xdut.EN1)+v(xdut.EN2)+v(xdut.EN3)+v(xdut.EN4))/v(VDD)') from=1.5u to=4.5u
.end
