warm_rise: warm-up detector alone, VDD ramped up through its rising trip
* ==============================================================================
* warm_rise: warm-up rising trip
* ==============================================================================

* --- Supply and reference -----------------------------------------------------
* fast to 1.30 V, then 0.07 V/us or slower up to the corner's VDD
.param tr1=1u tr2=6u
Vdd  VDDS  0    PWL(0 0 {tr1} 1.30 {tr2} {vdd})
Rdd  VDDS  VDD  1
Vref VREFS 0    {vref}
Rref VREFS VREF 5k

* --- Detector -----------------------------------------------------------------
X1 VDD 0 VREF WARM warmup
* six seg_ctrl reset inputs and a wire
CW WARM 0 20f

* bench-side reader: zero when WARM switches
Bw wdiff 0 V='v(WARM)-0.5*v(VDD)'

.save v(VDD) v(WARM) v(wdiff)
.tran 2n {tr2}

* --- Rising trip --------------------------------------------------------------
.meas tran trip_rise_v find v(VDD) when v(wdiff)=0 fall=1 td={tr1}
.end
