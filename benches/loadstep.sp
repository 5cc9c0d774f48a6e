loadstep: 10 to 100 uA and back (10 ns edges) under a 100 mV 1 MHz square on VDD
* VDD: starts at 1.30 V (warm-up holds, seg_ctrl reset: a defined start), ramps
* to vlo in 0.2 us; from 0.5 us a 100 mV peak-to-peak 1 MHz square (1 ns edges)
* rides on it. vlo is chosen so the square stays inside 1.62..1.98 V:
* vlo = min(max({vdd} - 0.05, 1.62), 1.88).
* The load steps up at 2 us and down at 3.5 us; the rail is judged from 1.5 to 5 us.
.include $ROOT/ip/codalift.spice
.include $ROOT/benches/common/whole_ip.inc
.param vlo = {min(max(vdd - 0.05, 1.62), 1.88)}
Vdd VDDM 0 PWL(0 1.30 50n 1.30 250n {vlo})
Vsq VDDS VDDM PULSE(0 0.1 0.5u 1n 1n 499n 1u)
Iload 0 IREF PWL(0 10u 2u 10u 2.01u 100u 3.5u 100u 3.51u 10u)
.ic v(RAIL)=2.8
.save v(RAIL) v(VDD) i(Vdd)
* Gear integration: with the default trapezoidal rule the kit flops of seg_ctrl
* were seen to flip on numerical ringing of CK2's falling edge (regulate, tt, 10 uA:
* all four segments for one phase, the rail to 2.92 V); gear showed no such event.
.options method=gear
.tran 5n 5u
.meas tran rail_min min v(RAIL) from=1.5u to=5u
.meas tran rail_max max v(RAIL) from=1.5u to=5u
.end
