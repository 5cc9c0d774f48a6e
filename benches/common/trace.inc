* ==============================================================================
* trace: rail, load and seg_ctrl flops written to trace.txt
* ==============================================================================
* Read by scripts/stray_flips.py after each run, and by the main job's plots:
* the rail, its load current, and every flop's Q and D (hold_q1's D is a tie cell);
* the windows CKA and CKB for scripts/en_timing.py.
.save v(RAIL) i(Vsink) v(VDD) v(xdut.WARM) v(xdut.CK2) v(xdut.CKA) v(xdut.CKB)
+     v(xdut.HOLD) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.xseg.hold_q1)
+     v(xdut.xseg.en_next1) v(xdut.xseg.en_next2) v(xdut.xseg.en_next3)
+     v(xdut.xseg.pump_q) v(xdut.xseg.pump_d)

.control
set wr_singlescale
set wr_vecnames
run
wrdata trace.txt v(RAIL) i(Vsink) v(VDD) v(xdut.WARM) v(xdut.CK2) v(xdut.CKA) v(xdut.CKB) v(xdut.HOLD) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.xseg.hold_q1) v(xdut.xseg.en_next1) v(xdut.xseg.en_next2) v(xdut.xseg.en_next3) v(xdut.xseg.pump_q) v(xdut.xseg.pump_d)
rusage time
quit
.endc
