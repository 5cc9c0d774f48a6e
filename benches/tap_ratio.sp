tap_ratio: divider alone, rail-referred error of the 2.80 V tap, still and ramping
* ==============================================================================
* tap_ratio: divider tap error referred to the rail
* ==============================================================================

* --- Rail and reference -------------------------------------------------------
* held at 2.70 V, then up at 0.1 V/us through the 2.80 V trip
.param tr1=2u tr2=4u
Vrl  RAIL  0    PWL(0 2.70 {tr1} 2.70 {tr2} 2.90)
Vref VREFS 0    {vref}
Rref VREFS VREF 5k

* --- Divider ------------------------------------------------------------------
X1 RAIL VREF 0 T275 T280 T285 R275 R280 R285 divider
* each comparator input's gate
CT275 T275 0 20f
CR275 R275 0 20f
CT280 T280 0 20f
CR280 R280 0 20f
CT285 T285 0 20f
CR285 R285 0 20f

* bench-side reader: zero where the 2.80 V comparator would trip
Bd d280 0 V='v(T280)-v(R280)'

.save v(RAIL) v(T280) v(R280) v(d280)
.tran 5n {tr2}

* --- Still and ramping errors -------------------------------------------------
* still: the rail at which T280 would equal VREF, from the ratio at 2.70 V
.meas tran t280_still  find v(T280) at={tr1-0.1u}
.meas tran vref_still  find v(VREF) at={tr1-0.1u}
.meas tran err_280_mv  param='(vref_still*2.70/t280_still-2.80)*1000'
.meas tran rail_trip   find v(RAIL) when v(d280)=0 rise=1 td={tr1}
.meas tran ramp_280_mv param='(rail_trip-2.80)*1000'
.end
