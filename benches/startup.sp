startup: VDD from 0 to {vdd} in 10 us at 100 uA; time to the rail inside 2.65..2.95 V
* VDD reaches 1.62 V at t162 = 10 us x 1.62 / {vdd}; the run goes on 7 us past it.
* settle_us: the last time the rail leaves or enters the band (2.65..2.95 V) after
* t162, minus t162, floored at 0; 1000 is added if the rail is outside the band
* 10 ns before the end of the run.
* A bench-side flag (outside the IP, not part of it) marks the rail out of band.
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc
.param t162 = {10u*1.62/vdd}
.param tstop = {t162 + 7u}
Vdd VDDS 0 PWL(0 0 10u {vdd})
* The load sinks 100 uA from the rail from the start (the mirror's output follows
* the rail up; it takes its full current once the rail passes its saturation voltage).
Iload 0 IREF 100u
Bout OUTB 0 V = (v(RAIL) < 2.65 || v(RAIL) > 2.95) ? 1 : 0
.save v(RAIL) v(VDD) v(OUTB) v(xdut.WARM) v(xdut.HOLD)
* Gear integration: with the default trapezoidal rule the kit flops of seg_ctrl
* were seen to flip on numerical ringing of CK2's falling edge (regulate, tt, 10 uA:
* all four segments for one phase, the rail to 2.92 V); gear showed no such event.
.options method=gear
.tran 5n {tstop}
.meas tran t_last when v(OUTB)=0.5 cross=last
.meas tran out_end find v(OUTB) at={tstop-10n}
.meas tran rail_end find v(RAIL) at={tstop-10n}
.meas tran settle_us param='max(0, (t_last - t162)*1e6) + 1000*out_end'
.end
