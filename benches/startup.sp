startup: VDD from 0 to {vdd} in 10 us at 100 uA; time to the rail inside 2.65..2.95 V
* ==============================================================================
* startup: rail settling from a supply ramp
* ==============================================================================
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc
.include $ROOT/benches/common/trace.inc
.include $ROOT/benches/common/numerics.inc

* --- Supply and load ----------------------------------------------------------
* VDD passes 1.62 V at t162
.param t162  = {10u*1.62/vdd}
* 3 us past t162 and 2 us past the ramp's end; a rail still out of band at the
* end reads over 1000
.param tstop = {max(t162 + 3u, 12u)}
Vdd   VDDS 0    PWL(0 0 10u {vdd})
Iload 0    IREF 100u

* --- Bench-side band flag -----------------------------------------------------
Bout OUTB 0 V = (v(RAIL) < 2.65 || v(RAIL) > 2.95) ? 1 : 0

.save v(RAIL) v(VDD) v(OUTB) v(xdut.WARM) v(xdut.HOLD)
.tran 5n {tstop}

* --- Settling time ------------------------------------------------------------
* 1000 added when the rail ends out of band
.meas tran t_last    when v(OUTB)=0.5 cross=last
.meas tran out_end   find v(OUTB) at={tstop-10n}
.meas tran rail_end  find v(RAIL) at={tstop-10n}
.meas tran settle_us param='max(0, (t_last - t162)*1e6) + 1000*out_end'
.end
