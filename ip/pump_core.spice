* pump_core: Codalift charge-pump core (the automatic driving buffer and the doubler).
* Ports: VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBP
* CKA, CKB  non-overlapping pump windows from clkgen (active high, VDD domain)
* EN1..EN4  segment enables from seg_ctrl, priority codes 0000, 1000, 1100, 1111
* HOLD      1 in warm-up: nothing pumps, both bottom plates are held low
* IBP       gate voltage of bias's diode, two pfet_01v8 W 4 / L 1 in series, at VDD
*
* Two sides, A (window CKA) and B (window CKB), each a pump_core_side:
*  - a 50 pF pump capacitor (28 MIM units), top plate T, bottom plate B;
*  - four equal driver segments that source an IBP-mirrored current into B while the
*    side's driven window is open (window . EN_k . EN1 . not HOLD); no keepers (F10);
*  - a level shifter on VH whose input is window . EN1 . not HOLD (F5), driving the pass
*    switch MP (T to RAIL, n-well switched to the higher of T and RAIL);
*  - one strong pull-down on B, off in the driven window, fired only once a VDD-domain
*    copy of MP's gate shows MP off, after a delay (F1);
*  - an nfet_g5v0d10v5 precharge switch MN (VDD to T) whose gate is bootstrapped to about
*    2 VDD by a gate-boost MIM while the other side pumps and only once this side's B is
*    held low (F2); a native diode VDD to T.
* Shared: VH, the higher of RAIL and VDD, from a comparator-driven selector
* (pump_core_vhsel), with a MIM reservoir; the cross-coupled precharge of the two boosted
* gates; a native diode VDD to RAIL; the HOLD inverter.
*
* Stress: every device that can see more than 1.98 V is g5v0d10v5 or the 5 V native.
* T reaches about RAIL + 0.1 V, the boosted gates 2 VDD (3.96 V at 1.98 V), RAIL up to
* 3.0 V, VH = max(RAIL, VDD). B stays below VDD (T - B starts each window at VDD and
* T stays near RAIL), so the segments and B's pull-down are 1.8 V devices.
* Junction areas: 1.8 V devices ad = as = 0.29 W, pd = ps = 2 (W + 0.29); 5 V and native
* devices ad = as = 0.6 W, pd = ps = 2 (W + 0.6) (estimates until layout).
*
* Figures from benches/pump_phase.sp on the extracted core (the sign-off run), tt /
* ss_cold / ff_hot, RAIL held at 2.80 V: net charge a phase into RAIL 1.71 / 1.06 / 2.20
* pC at EN 1000, 5.07 / 3.65 / 5.94 pC at 1100. The loss table of a phase is in the
* design notes ("Power at 100 uA").

.subckt pump_core VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBP

* HOLD inverter, shared by both sides (drives two NAND3 inputs)
XHI holdb HOLD VDD VSS pump_core_inv wn=0.65 wp=1.3 l=0.15

* --- the two sides (CKO: the other side's window, which times this side's boost) ---
XSA VDD VSS RAIL vh CKA CKB EN1 EN2 EN3 EN4 holdb IBP t_a gn_a pump_core_side
XSB VDD VSS RAIL vh CKB CKA EN1 EN2 EN3 EN4 holdb IBP t_b gn_b pump_core_side

* --- cross-coupled precharge of the boosted MN gates ---
* While one gate is boosted to about 2 VDD it turns on the other side's device, which
* tops that gate up to VDD. W 2 / L 0.5 nfet_g5v0d10v5: it only restores leakage and
* the few mV the boost coupling loses. Body on VDD: the devices share MN's isolated
* p-well (deep n-well tied to VH).
XMGA gn_a gn_b VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMGB gn_b gn_a VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* --- VH: the higher of RAIL and VDD, for the level shifters ---
XVH VDD VSS RAIL vh pump_core_vhsel
* VH reservoir: 2 x 22 x 22 um MIM (about 2 pF) supplies the shifters' edges (about
* 0.4 pC a pass-gate edge) between the selector switch's recharges. Bottom plate on VSS.
XCVH1 vh VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCVH2 vh VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* --- precharge diode VDD to RAIL (warm-up) ---
* Native nfet_05v0_nvt, gate and drain on VDD: about 0.4 V of drop at the warm-up load
* (up to 100 uA); W 20 / L 1. Reverse-biased (VGS = VDD - RAIL < 0) once pumping.
XDR VDD VDD RAIL VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
.ends pump_core


* pump_core_side: one side of the doubler.
* Ports: VDD VSS RAIL VH CKW (own window) CKO (other window) EN1..EN4 HOLDB IBP T GN
.subckt pump_core_side VDD VSS RAIL VH CKW CKO EN1 EN2 EN3 EN4 HOLDB IBP T GN

* --- driven window: drv = CKW . EN1 . HOLDB (F5: no EN1, no pumping) ---
XG1 drvb CKW EN1 HOLDB VDD VSS pump_core_nand3 wn=3 wp=3
XG2 drv drvb VDD VSS pump_core_inv wn=2 wp=4 l=0.15
* shifter timing: d2 follows drv two gates later, d3b is its complement one gate after.
* At opening the pull-down is released from drvb two gates after it falls, the segments
* start six gates after it, and MP's gate falls from d2 (four gates): the pull-down is
* off before any charge moves. At closing MP's gate is lifted from d3b: first from VDD by
* a native, which leaves MP on (its gate stays under T - 1.1 V), then from VH once lx and
* lxn have switched, by when the segments' switches (five gates from drv) have opened.
XG3 d1b drv VDD VSS pump_core_inv wn=1 wp=2 l=0.15
XG4 d2 d1b VDD VSS pump_core_inv wn=2 wp=4 l=0.15
XG5 d3b d2 VDD VSS pump_core_inv wn=2 wp=4 l=0.15

* --- four equal driver segments, each sourcing its IBP-mirrored current into B ---
XS1 VDD VSS drv EN1 IBP bp pump_core_seg
XS2 VDD VSS drv EN2 IBP bp pump_core_seg
XS3 VDD VSS drv EN3 IBP bp pump_core_seg
XS4 VDD VSS drv EN4 IBP bp pump_core_seg

* --- pump capacitor: 28 MIM units, top plate T, bottom plate B ---
XCP T bp VSS pump_core_pumpcap

* --- level shifter on VH ---
* Cross-coupled loads pfet_g5v0d10v5 W 1 / L 1 on VH, pull-downs nfet_g5v0d10v5 W 4 /
* L 0.5 (gates at VDD level; they overpower the loads' 60 uA at VH 2.9 V, ss_cold).
* Each rising node is first lifted from VDD by a native nfet_05v0_nvt (gate = the VDD-
* level signal that means "this node rises"), to about VDD - 0.4 V, in a fraction of a
* ns; the weak load only finishes the swing to VH. This keeps the shifter fast at
* VH = 1.5 V (release, loads with about 0.3 V of overdrive) and keeps the crowbar and
* most of the node charge off VH (RAIL) at VH = 2.8 V. With gate at 0 the natives leak
* tens of nA; once their node is above VDD they are off (VGS 0 with 1.8 V of body bias).
XLN1 lx d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XLN2 lxb d3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XLP1 lx lxb VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XLP2 lxb lx VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XLA1 VDD d3b lx VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XLA2 VDD d2 lxb VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
* MP gate driver: pulled down by XLBN straight from d2 (VDD-level gate), pulled up by
* XLBP from VH. XLBP's gate lxn is the shifter's lx through a small VH inverter (XLI):
* lx falls fast at the opening (XLN1), so XLBP is off before XLBN pulls MP's gate down
* (no crowbar from VH); at the closing lx is lifted fast by XLA1, so XLBP turns on a few
* hundred ps after d3b. In that gap the native XLBA (gate d3b) lifts MP's gate from VDD
* to about VDD - 0.4 V: only the last 1.4 V of MP's gate charge (about 150 fF) comes
* from VH. XLA3 lifts lxn from VDD at the opening, so XLBP turns off at VH = 1.5 V too.
XLI lxn lx VH VSS pump_core_hvinv wn=1 wp=2 l=0.5
XLA3 VDD d2 lxn VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XLBP mpg lxn VH VH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2
XLBN mpg d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XLBA VDD d3b mpg VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* --- pass switch T to RAIL ---
* MP pfet_g5v0d10v5 W 20 / L 0.5, about 300 ohm at VSG 2.8 V: half of W 40 cut VH's draw
* from 0.43 to 0.26 pC a phase and raised the net charge a phase at 1000 by 0.17 pC
* (pump_phase, tt); B's headroom to VDD at ss_cold fell from 292 to 246 mV.
* Body on its own n-well, switched below.
XMP RAIL mpg T wl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
* n-well switch: the well follows the higher of T and RAIL (small devices, W 2 / L 0.5)
XMW1 wl RAIL T wl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMW2 wl T RAIL wl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* --- precharge: bootstrapped MN and a native diode ---
* MN nfet_g5v0d10v5 W 80 / L 0.5, body on VDD (isolated p-well in a deep n-well tied to
* VH): no body effect, so with its gate at about 1.9 VDD it has about 0.45 V of
* overdrive at ss_cold, about 100 ohm: with the 45 ohm pull-down, tau about 7 ns on 50 pF,
* and T settles to within a few mV of VDD in the other side's 19..22 ns window (F2),
* and within 30 mV at the release (VDD 1.5 V, four segments into a 1.1 V rail).
XMN T GN VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=48 as=48 pd=161.2 ps=161.2
* native diode VDD to T (warm-up and HOLD): W 10 / L 1
XDT VDD VDD T VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* --- MP-off detector: a VDD-domain copy of MP's state (F1) ---
* XMD has MP's gate and sits on VH (>= RAIL), so it turns off no later than MP. While MP
* conducts, XMD (W 4) holds dd high through the native cascode XMK (gate VDD keeps dd
* in the VDD domain); once the window closes, the weak XMQ2 (W 0.42 / L 8, a few uA),
* switched in by the small XMQ1 outside the driven window, discharges dd when XMD turns
* off. XMQ1 is small so that drvb's edges do not kick dd outside the VDD domain.
XMD mdx mpg VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMK mdx VDD dd VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMQ1 dd drvb mq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2 mq VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dn = MP off; two long-channel inverters delay it so that the pull-down fires >= 1 ns
* after MP's gate has reached RAIL - 0.3 V
XI1 dn dd VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XI2 dn1 dn VDD VSS pump_core_inv wn=0.42 wp=0.84 l=1
XI3 dnd dn1 VDD VSS pump_core_inv wn=0.42 wp=0.84 l=1

* --- bottom-plate pull-down ---
* pdg = not drv . MP off: released at once when the window opens (two gates from drvb,
* before the segments, six gates from drvb, and before the shifter turns MP on),
* fired only after the detector's delay when it closes; on whenever no segment drives.
XPD1 pdgb drvb dnd VDD VSS pump_core_nand2 wn=0.84 wp=0.84
XPD2 pdg pdgb VDD VSS pump_core_inv wn=3 wp=6 l=0.15
* nfet_01v8 W 14 / L 0.15: about 45 ohm, holds B low against the precharge current
* (with MN, tau about 8 ns on 50 pF); small enough that its gate-drain charge, pulled
* from B as its gate falls at the opening, stays near 1 % of a segment's charge
XPD bp pdg VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* --- gate boost for MN: on while the other side's window is open and B is held low ---
* bst = CKO . pdgd, pdgd = pdg delayed by two L 1 inverters: B falls from about 1.2 V
* to under 0.1 V within about 0.3 ns of the pull-down firing (T floats, so B sees only
* about 1.2 pF), and only then is T below VDD; the boost must not start before (a boosted
* MN with T above VDD would return charge to VDD). It ends when the other window closes,
* which is >= 2.8 ns before this side's opens.
XBD1 pdgdb pdg VDD VSS pump_core_inv wn=0.42 wp=0.84 l=1
XBD2 pdgd pdgdb VDD VSS pump_core_inv wn=0.42 wp=0.84 l=1
XBN bstb CKO pdgd VDD VSS pump_core_nand2 wn=0.84 wp=0.84
XBI bst bstb VDD VSS pump_core_inv wn=4 wp=8 l=0.15
* boost MIM: 2 x 22 x 22 um, about 1.95 pF, about 10x MN's gate (about 150 fF with its
* overlaps) and the node's wiring; top plate on GN, bottom plate on the driver
XCB1 GN bst sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCB2 GN bst sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends pump_core_side


* pump_core_pumpcap: 50 pF pump capacitor, 28 equal MIM units of 30 x 30 um
* (about 1.82 pF each at nominal), top plate (c0) on TOP, bottom plate (c1) on BOT.
.subckt pump_core_pumpcap TOP BOT VSS
XU01 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU02 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU03 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU04 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU05 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU06 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU07 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU08 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU09 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU17 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU18 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU19 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU20 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU21 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU22 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU23 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU24 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU25 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU26 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU27 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU28 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends pump_core_pumpcap


* pump_core_seg: one driver segment.
* Ports: VDD VSS DRV EN IBP B
* sel = DRV . EN, through a tapered chain (NAND2 0.84, four inverters 0.42/0.84 up to
* 1.5/3; its length sets the segments' start after the pull-down's release) to the gate
* of a series switch. Last stage: current source XCS, a mirror leg of IBP
* (pfet_01v8 W 125 / L 1, the bias diode's L, ratio 62.5 to the series diode, about 148 uA at tt), and the
* switch XSW (pfet_01v8 W 10 / L 0.15, about 0.4 kohm: < 60 mV at 130 uA). XCS runs at
* about 1.25 uA a square, close to threshold, so it stays saturated down to about 0.25 V
* of VDS: B reaches about 1.3 V at ss_cold, where VDD is 1.62 V.
.subckt pump_core_seg VDD VSS DRV EN IBP B
XN selb DRV EN VDD VSS pump_core_nand2 wn=0.84 wp=0.84
XI1 s1 selb VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XI2 s2b s1 VDD VSS pump_core_inv wn=0.65 wp=1.3 l=0.15
XI3 s3 s2b VDD VSS pump_core_inv wn=1 wp=2 l=0.15
XI4 swg s3 VDD VSS pump_core_inv wn=1.5 wp=3 l=0.15
XCS csd IBP VDD VDD sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.58 ps=250.58
XSW B swg csd VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pump_core_seg


* pump_core_vhsel: VH = the higher of RAIL and VDD.
* Ports: VDD VSS RAIL VH
* Two pfet_g5v0d10v5 switches (XSR from RAIL, XSD from VDD) whose gates are driven to VSS
* or VH by a comparison of RAIL with VDD, so the chosen one is fully on whatever the
* difference (a plain cross-coupled pair conducts only beyond its ~1 V threshold).
* Comparison: XM0, a pfet_g5v0d10v5 diode at VDD over a resistor, sets gate nb; XM2
* (source VDD) and XM1 (source RAIL) are equal copies with gate nb. XM2's current is
* mirrored (XN1, XN2) against XM1's: cmp rises when RAIL passes VDD. It works from
* about VDD = 1.3 V up, needs no VH of its own, and draws about 3 x 2 uA. XM0..XM2 are
* W 4 / L 1, near weak inversion, so a few % of current imbalance is a few mV.
* Hysteresis: XN3 (about 10 % of XN2) adds to the sink while VDD is the higher (cmpb
* high). Trip points with a slow ramp (0.1 mV/ns; a test deck of this subcircuit alone,
* 2 pF and 15 uA on VH): RAIL - VDD = +11..+15 mV rising, -5..-13 mV falling (ss_cold,
* tt, ff_hot). At 2 mV/ns the comparator's delay adds about 35 mV.
.subckt pump_core_vhsel VDD VSS RAIL VH
XM0 nb nb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* XR0: 400 um of 0.35 um high-po, about 370 kohm: about 2 uA at tt (the comparator's
* speed at a crossing: RAIL rises up to about 2.5 mV/ns at start-up)
XR0 nb VSS VSS sky130_fd_pr__res_high_po_0p35 l=400
XM2 nr nb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
XN1 nr nr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
XM1 cmp nb RAIL RAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
XN2 cmp nr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
XN3 cmp nr hys VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XN4 hys cmpb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* VH-domain inverters: cmpb low selects RAIL, cmpbb low selects VDD
XI1 cmpb cmp VH VSS pump_core_hvinv wn=1 wp=2 l=0.5
XI2 cmpbb cmpb VH VSS pump_core_hvinv wn=1 wp=2 l=0.5
* selector switches W 60 / L 0.5 (about 100 ohm from RAIL at 2.8 V): they recharge the
* VH reservoir within a ns after each shifter edge
XSR VH cmpb RAIL VH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
XSD VH cmpbb VDD VH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
.ends pump_core_vhsel


* pump_core_inv: static inverter, 1.8 V devices (ports Y A VDD VSS)
.subckt pump_core_inv Y A VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_core_inv

* pump_core_nand2: Y = NOT(A.B), 1.8 V devices
.subckt pump_core_nand2 Y A B VDD VSS wn=0.84 wp=0.84
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_core_nand2

* pump_core_nand3: Y = NOT(A.B.C), 1.8 V devices
.subckt pump_core_nand3 Y A B C VDD VSS wn=1 wp=1
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_core_nand3

* pump_core_hvinv: static inverter on VH, 5 V devices (ports Y A VH VSS)
.subckt pump_core_hvinv Y A VH VSS wn=1 wp=2 l=0.5
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.6*wn} as={0.6*wn} pd={2*(wn+0.6)} ps={2*(wn+0.6)}
XMP Y A VH VH sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.6*wp} as={0.6*wp} pd={2*(wp+0.6)} ps={2*(wp+0.6)}
.ends pump_core_hvinv
