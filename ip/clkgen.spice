* clkgen: Codalift clock generator.
* Ports: VDD VSS CLK CKA CKB CK2 CKS
* CLK   20 MHz square from the sensor (0..VDD, behind its source impedance)
* CKA   side-A pump window: CLK high, opened >= 2.5 ns after the rising edge
* CKB   side-B pump window: CLK low, opened >= 2.5 ns after the falling edge
*       (CKA = ck . ckd, CKB = !ck . !ckd: the windows never overlap; the gap is
*       the delay ckd - ck at each edge, the sampling slot of seg_ctrl)
* CK2   a pulse at every CLK edge, as wide as the window gap (clk_timing: 4.1 ns at
*       tt, 6.2 ns at ss_cold, 2.8 ns at ff_hot): seg_ctrl registers on its rise
* CKS   the same pulse delayed >= 0.5 ns (taken from the XOR output through its own
*       chain, so CKS lags CK2): strobes the three StrongARMs (evaluate while high)
* All devices are 1.8 V thin-oxide: every node here lives in the VDD domain.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (estimates until layout).

.subckt clkgen VDD VSS CLK CKA CKB CK2 CKS

* --- input buffer: small first stage so CLK's 200 ohm source sees < 10 fF ---
XI1 ck_n CLK VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15
XI2 ck ck_n VDD VSS clkgen_inv wn=1.3 wp=2.6 l=0.15
XI3 ck_inv ck VDD VSS clkgen_inv wn=1.0 wp=2.0 l=0.15

* --- delay: an RC of res_high_po and MIM sets the window gap ---
* The gap must be >= 2.5 ns at ff_hot yet short at ss_cold (the windows carry the
* segment charge), so it comes from poly R x MIM C (about +-15 % over corners), not
* from transistor delays (about 5:1 from ss_cold to ff_hot in a first cut).
* R = 109 squares of 0.35 um high-po (about 35 kohm), C = 64 fF: tau about 2.3 ns; with
* XD2's hysteresis the gap is 4.7..5.3 ns at tt, 3.3..3.9 ns at ff_hot and 7.2..7.8 ns
* at ss_cold (clk_timing), >= 2.5 ns everywhere.
XD1 rc_in ck VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.15
XRD rc_in rc VSS sky130_fd_pr__res_high_po_0p35 l=38
XCD rc VSS sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
* XD2: a Schmitt trigger, not a plain inverter. The RC edge is slow (about 1 V/ns),
* and a plain inverter on it chattered when the pump's window switching moved the
* supply at the same moment: a second CK2 pulse sampled the comparators mid-strobe
* and set all four segments for one phase (regulate, tt, 100 uA). About +-0.25 V of
* hysteresis around VDD/2 keeps one transition an edge.
XD2 ckd rc VDD VSS clkgen_schmitt
XD3 ckd_inv ckd VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15

* --- windows: CKA = ck AND ckd (NAND then inverter), CKB = NOR(ck, ckd) ---
XNA na ck ckd VDD VSS clkgen_nand2 wn=1.0 wp=1.0
* CKA: NAND then one inverter (AND); CKB: NOR then two inverters (buffered NOR)
XBA2 CKA na VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15
XBA3 cka_x CKA VDD VSS clkgen_inv wn=2.0 wp=4.0 l=0.15
XNB nb ck ckd VDD VSS clkgen_nor2 wn=0.65 wp=2.6
XBB1 ckbw_n nb VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15
XBB2 CKB ckbw_n VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15
* cka_x, ckbw_x: dummy loads so the two windows see equal fan-out (kept unconnected
* outside); they balance CKA/CKB edges against the pump core's gating inputs.
XBB3 ckbw_x CKB VDD VSS clkgen_inv wn=2.0 wp=4.0 l=0.15

* --- CK2: XOR of ck and ckd (AOI22 of the true and complement pairs) ---
* x = NOT(ck.ckd + ck_inv.ckd_inv) = ck XOR ckd: high through the gap after each edge
XMX1 x ck xa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMX2 xa ckd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMX3 x ck_inv xb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMX4 xb ckd_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMX5 xp ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMX6 xp ckd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMX7 x ck_inv xp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMX8 x ckd_inv xp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* XOR output is high on the pulse: two inverters buffer it to CK2 (6 flop clocks)
XC1 ck2_n x VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15
XC2 CK2 ck2_n VDD VSS clkgen_inv wn=1.3 wp=2.6 l=0.15

* --- CKS: the XOR pulse through four stages of its own, lagging CK2's two (>= 0.5 ns) ---
* XS1 long-channel (l 1.2): it sets most of the CK2-to-CKS lag, 0.63 ns at ff_hot (clk_timing)
XS1 cks_a x VDD VSS clkgen_inv wn=0.42 wp=0.84 l=1.2
XS2 cks_b cks_a VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.8
XS3 cks_c cks_b VDD VSS clkgen_inv wn=0.65 wp=1.3 l=0.15
XS4 CKS cks_c VDD VSS clkgen_inv wn=2.0 wp=4.0 l=0.15

* --- estimated wire loads (estimates until layout: about 0.2 fF/um of met1/met2) ---
CWA CKA VSS 20f
CWB CKB VSS 20f
CW2 CK2 VSS 15f
CWS CKS VSS 25f
.ends clkgen

* clkgen_inv: static inverter (ports Y A VDD VSS), thin-oxide, junctions from W
.subckt clkgen_inv Y A VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* clkgen_nand2: Y = NOT(A.B)
.subckt clkgen_nand2 Y A B VDD VSS wn=1.0 wp=1.0
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* clkgen_nor2: Y = NOT(A+B)
.subckt clkgen_nor2 Y A B VDD VSS wn=0.65 wp=2.6
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* clkgen_schmitt: inverting Schmitt trigger (ports Y A VDD VSS). MP3/MN3 feed the output
* back into the middle of each stack, moving the switching points apart; all at
* minimum-ish size: it drives one inverter.
.subckt clkgen_schmitt Y A VDD VSS
XMP1 pm A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 Y A pm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 VSS Y pm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 nm A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 Y A nm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 VDD Y nm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clkgen_schmitt
