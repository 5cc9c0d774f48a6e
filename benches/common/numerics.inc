* ==============================================================================
* numerics: solver options of the whole-IP benches
* ==============================================================================

* The charge tolerance sits below the charge of every inner node of the
* seg_ctrl flops, which carry their extracted junctions and wiring; at the
* default, or with the kit's bare cell netlists, the flops flipped away from
* their clock edges (design notes, "CI time"). KLU and bypass (a device left
* unevaluated while its voltages hold) save time alone (same section).
.options method=trap chgtol=1e-16 klu bypass=1
