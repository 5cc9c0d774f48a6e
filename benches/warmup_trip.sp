warmup_trip: warm-up detector alone, VDD ramped up past 1.6 V and back down
* ==============================================================================
* warmup_trip: warm-up trips, hysteresis and release
* ==============================================================================

* --- Detector with its reference ----------------------------------------------
* VDD: fast to 1.25 V, slow ramps up and back down
.param tr1=2u tr2=8u tr3=9u tr4=15u
Vdd  VDDS  0    PWL(0 0 {tr1} 1.25 {tr2} {vdd} {tr3} {vdd} {tr4} 1.25)
Rdd  VDDS  VDD  1
Vref VREFS 0    {vref}
Rref VREFS VREF 5k
X1   VDD   0    VREF WARM warmup
* six seg_ctrl reset inputs and a wire
CW WARM 0 20f

* --- Detector without reference -----------------------------------------------
* same ramp, VREF held at 0
Vdd2  VDDS2  0     PWL(0 0 {tr1} 1.25 {tr2} {vdd} {tr3} {vdd} {tr4} 1.25)
Rdd2  VDDS2  VDD2  1
Vref2 VREFS2 0     0
Rref2 VREFS2 VREF2 5k
X2    VDD2   0     VREF2 WARM2 warmup
CW2   WARM2  0     20f

* bench-side readers: zero when WARM switches
Bw  wdiff  0 V='v(WARM)-0.5*v(VDD)'
Bw2 wdiff2 0 V='v(WARM2)-0.5*v(VDD2)'

.save v(VDD) v(WARM) v(wdiff) v(VDD2) v(WARM2) v(wdiff2) i(Vdd)
.tran 2n {tr4}

* --- Trips, release and current -----------------------------------------------
.meas tran trip_rise_v     find v(VDD) when v(wdiff)=0 fall=1 td={tr1}
.meas tran trip_fall_v     find v(VDD) when v(wdiff)=0 rise=1 td={tr3}
.meas tran hyst_mv         param='(trip_rise_v-trip_fall_v)*1000'
.meas tran warm_low_vdd_v  find v(WARM) when v(VDD)=0.8 rise=1
.meas tran noref_release_v find v(VDD2) when v(wdiff2)=0 fall=1 td=0.5u
.meas tran idd_ua          avg par('-i(Vdd)*1e6') from={tr2+0.2u} to={tr3}
.end
