regulate: the whole IP from a warm state, settled rail at {iload}
* ==============================================================================
* regulate: settled rail, supply current and efficiency
* ==============================================================================
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc
.include $ROOT/benches/common/trace.inc
.include $ROOT/benches/common/numerics.inc

* --- Supply and load ----------------------------------------------------------
* warm-up start at 1.30 V: every latch starts defined
Vdd   VDDS 0    PWL(0 1.30 50n 1.30 250n {vdd})
* load setting, from its own source
Iload 0    IREF {iload}

* --- Bench-side power and segment count ---------------------------------------
Bpin PIN   0 V = -v(VDD) * i(Vdd)
Bpld PLOAD 0 V = v(RAIL) * i(Vsink)
Bseg SEGS  0 V = (v(xdut.EN1) + v(xdut.EN2) + v(xdut.EN3) + v(xdut.EN4)) / v(VDD)

.ic v(RAIL)=2.8
.save v(RAIL) v(VDD) i(Vdd) i(Vsink) v(PIN) v(PLOAD) v(SEGS)
.tran 5n 3.5u

* --- Window 1.5..3.5 us -------------------------------------------------------
.meas tran rail_min       min v(RAIL) from=1.5u to=3.5u
.meas tran rail_max       max v(RAIL) from=1.5u to=3.5u
.meas tran rail_mean      avg v(RAIL) from=1.5u to=3.5u
.meas tran ripple_pp      param='(rail_max-rail_min)*1000'
.meas tran idd_a          avg i(Vdd) from=1.5u to=3.5u
.meas tran idd_avg        param='-idd_a*1e6'
.meas tran pin            avg v(PIN) from=1.5u to=3.5u
.meas tran pload          avg v(PLOAD) from=1.5u to=3.5u
.meas tran efficiency_pct param='100*pload/pin'
.meas tran seg_mean       avg v(SEGS) from=1.5u to=3.5u
.end
