regulate: the whole IP from a warm state, settled rail at {iload}
* VDD starts at 1.30 V (warm-up holds the pump, seg_ctrl is reset: a defined
* start for every latch), ramps to {vdd} in 0.2 us; the rail starts warm at
* 2.80 V. The window 1.5..4.5 us follows about 1.2 us of pumping from release.
* Prints (row units): rail_min rail_max rail_mean (V), ripple_pp (mV),
* idd_avg (uA, from VDD), efficiency_pct (rail power into the load over VDD power),
* and seg_mean (mean enabled segments in the window, for the datasheet).
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc
Vdd VDDS 0 PWL(0 1.30 50n 1.30 250n {vdd})
* Iref: the bench's load setting, an ideal current from its own source (not VDD)
Iload 0 IREF {iload}
.ic v(RAIL)=2.8
.save v(RAIL) v(VDD) i(Vdd) i(Vsink) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.HOLD) v(xdut.CK2)
* Gear integration: with the default trapezoidal rule the kit flops of seg_ctrl
* were seen to flip on numerical ringing of CK2's falling edge (regulate, tt, 10 uA:
* all four segments for one phase, the rail to 2.92 V); gear showed no such event.
.options method=gear
.tran 5n 4.5u
.meas tran rail_min min v(RAIL) from=1.5u to=4.5u
.meas tran rail_max max v(RAIL) from=1.5u to=4.5u
.meas tran rail_mean avg v(RAIL) from=1.5u to=4.5u
.meas tran ripple_pp param='(rail_max-rail_min)*1000'
.meas tran idd_a avg i(Vdd) from=1.5u to=4.5u
.meas tran idd_avg param='-idd_a*1e6'
.meas tran pin avg par('-v(VDD)*i(Vdd)') from=1.5u to=4.5u
.meas tran pload avg par('v(RAIL)*i(Vsink)') from=1.5u to=4.5u
.meas tran efficiency_pct param='100*pload/pin'
.meas tran seg_mean avg par('(v(xdut.EN1)+v(xdut.EN2)+v(xdut.EN3)+v(xdut.EN4))/v(VDD)') from=1.5u to=4.5u
.end
