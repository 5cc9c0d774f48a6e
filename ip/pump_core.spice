* ==============================================================================
* pump_core: charge-pump core, segment drivers and doubler
* ==============================================================================

.subckt pump_core VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB

* --- Shared -------------------------------------------------------------------
* HOLD inverter
XHI holdb HOLD VDD VSS pump_core_inv wn=0.65 wp=1.3 l=0.15

* --- Enable buffers -----------------------------------------------------------
* seg_ctrl drives the first stage and the port's strap (about 50 fF); the second
* stages drive the straps to both sides (180 to 210 fF of wiring)
XEB1 en1n EN1  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XEB2 en2n EN2  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XEB3 en3n EN3  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XEB4 en4n EN4  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XED1 en1i en1n VDD VSS pump_core_inv wn=2    wp=4    l=0.15
XED2 en2i en2n VDD VSS pump_core_inv wn=2    wp=4    l=0.15
XED3 en3i en3n VDD VSS pump_core_inv wn=2    wp=4    l=0.15
XED4 en4i en4n VDD VSS pump_core_inv wn=2    wp=4    l=0.15

* --- Sides --------------------------------------------------------------------
* CKO, the other side's window, times this side's boost
* MPGO, the other side's MP gate, restores this side's: the two are cross-coupled
* RLOW, RAIL under VDD (VH on VDD), opens MP without waiting for B
XSA VDD VSS RAIL vh CKA CKB en1i en2i en3i en4i holdb IBA t_a gn_a mpg_a mpg_b rlow pump_core_side
XSB VDD VSS RAIL vh CKB CKA en1i en2i en3i en4i holdb IBB t_b gn_b mpg_b mpg_a rlow pump_core_side

* --- Boosted gate precharge ---------------------------------------------------
* cross-coupled; w=2: restores only leakage and coupling loss
XMGA gn_a gn_b VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMGB gn_b gn_a VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* --- VH selector --------------------------------------------------------------
XVH VDD VSS RAIL HOLD vh rlow pump_core_vhsel
* reservoir, about 2 pF: the MP gates' restore and the detector, tens of fC a phase
XCVH1 vh VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCVH2 vh VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* --- Rail precharge diode -----------------------------------------------------
* w=20: about 0.4 V of drop at 100 uA in warm-up
XDR VDD VDD RAIL VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
.ends pump_core


* === pump_core_side: one side of the doubler ==================================
.subckt pump_core_side VDD VSS RAIL VH CKW CKO EN1 EN2 EN3 EN4 HOLDB IB T GN MPG MPGO RLOW

* --- Driven window ------------------------------------------------------------
* drv = CKW . EN1 . HOLDB
XG1 drvb CKW EN1 HOLDB VDD VSS pump_core_nand3 wn=3 wp=3
XG2 drv drvb VDD VSS pump_core_inv wn=2 wp=4 l=0.15
* MP's gate drive: cpd rises seven gates after drv falls, two after the segments'
* switches open, so MP turns off after the segments stop
XG3 d1b drv VDD VSS pump_core_inv wn=1    wp=2    l=0.15
XG4 d2  d1b VDD VSS pump_core_inv wn=0.65 wp=1.3  l=0.15
XG5 d3b d2  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XG6 d4  d3b VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XG7 d5b d4  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XG8 d6  d5b VDD VSS pump_core_inv wn=0.84 wp=1.68 l=0.15
* cpd falls once B has risen about 1 V as well, so that T has reached RAIL (R2)
XG9 cpd d6  bhl VDD VSS pump_core_nand2 wn=6 wp=6

* --- B risen: T has reached RAIL ---------------------------------------------
* bsn is precharged high while d6 is low and falls once B has risen about 1 V, or at
* once while RAIL is under VDD (RLOW); no static path, so no crowbar as B rises
XBP  bsp d6   VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBQ  bsn RLOW bsp VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 5 V device: 20 uA at VGS 1.01 / 1.17 / 1.31 V (ff_hot / tt / ss_cold), about
* where T passes RAIL
XBS2 bsn bp   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5  ad=0.504  as=0.504  pd=2.88 ps=2.88
XBS4 bsn RLOW VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI  bhl bsn  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15

* --- Driver segments ----------------------------------------------------------
* mirror diode, fed by the bias: one unit finger of the legs, 1 : 48 of a leg
XCD IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XS1 VDD VSS drv EN1 IB bp pump_core_seg
XS2 VDD VSS drv EN2 IB bp pump_core_seg
XS3 VDD VSS drv EN3 IB bp pump_core_seg
XS4 VDD VSS drv EN4 IB bp pump_core_seg

* --- Pump capacitor -----------------------------------------------------------
XCP T bp VSS pump_core_pumpcap

* --- MP gate coupling ---------------------------------------------------------
* MP's gate swings from VH down by about VDD through the coupling MIM, driven from
* VDD by XG9; VH only restores it. About 1.95 pF, six times the gate node with its
* wiring (about 0.3 pF extracted), so the swing is about 0.87 VDD.
XCC1 MPG cpd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2 MPG cpd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* restore to VH while the other side's gate is coupled down (cross-coupled pair
* of the two sides); w=2: it restores only leakage and VH's drift between windows
XRG MPG MPGO VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* hold to VH outside the window (gate d6 low), also where neither gate is low:
* HOLD, no segment enabled, and a VDD ramp that lifts MP's gate above VH through the
* MIM; w=4: it pulls the gate back to a VH of 1.1 V at ss_cold within the hold; in
* the window (gate at VDD, VSG = VH - VDD) it leaks 1 to 5 uA
XRH MPG d6 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* --- Pass switch --------------------------------------------------------------
* w=60: its VSG is about 0.87 VDD when on, not RAIL; about 270 ohm at tt
XMP RAIL MPG T wl sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
* n-well to the higher of T and RAIL
XMW1 wl RAIL T    wl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMW2 wl T    RAIL wl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* --- Top-plate precharge ------------------------------------------------------
* w=80: about 100 ohm at ss_cold, T settles within a few mV of VDD in a window
XMN T GN VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=48 as=48 pd=161.2 ps=161.2
* native diode for warm-up and HOLD
XDT VDD VDD T VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* --- MP-off detector ----------------------------------------------------------
* XMD shares MP's gate on VH, so it turns off no later than MP.
XMD  mdx mpg  VH  VH  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=2.4    as=2.4    pd=9.2  ps=9.2
XMK  mdx VDD  dd  VSS sky130_fd_pr__nfet_05v0_nvt  w=1    l=1    ad=0.6    as=0.6    pd=3.2  ps=3.2
XMQ1 dd  drvb mq  VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.75: the shortest that keeps 1 ns from MP off to the pull-down at ff_hot
XMQ2 mq  VDD  VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dn = MP off; long channels delay the pull-down >= 1 ns
XI1 dn  dd  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XI2 dn1 dn  VDD VSS pump_core_inv wn=0.42 wp=0.84 l=1
XI3 dnd dn1 VDD VSS pump_core_inv wn=0.42 wp=0.84 l=1

* --- Bottom-plate pull-down ---------------------------------------------------
* pdg = not drv . MP off
XPD1 pdgb drvb dnd VDD VSS pump_core_nand2 wn=0.84 wp=0.84
XPD2 pdg pdgb VDD VSS pump_core_inv wn=3 wp=6 l=0.15
* w=14: about 45 ohm against the precharge, 1 % of a segment's charge
XPD bp pdg VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* --- Gate boost for MN --------------------------------------------------------
* bst = CKO . pdgd . pmp. The boost waits for B to fall: a boosted MN with T above
* VDD would return charge to VDD. l=0.5: B is down within 1 ns of pdg; l=1 spent
* 3.5 ns of the precharge at ss_cold
XBD1 pdgdb pdg   VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.5
XBD2 pdgd  pdgdb VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.5
XBN bstb CKO pdgd pmp VDD VSS pump_core_nand3 wn=0.84 wp=0.84
* pmp: this side pumped in its last window, so T needs the precharge. Set by drv,
* reset by a window of its own that does not pump; above 2.75 V the side that
* stands idle keeps its boost still.
XPR pmr  CKW  drvb VDD VSS pump_core_nand2 wn=0.42 wp=0.42
XPS pmp  drvb pmpb VDD VSS pump_core_nand2 wn=0.42 wp=0.42
XPB pmpb pmr  pmp  VDD VSS pump_core_nand2 wn=0.42 wp=0.42
XBO bst bstb VDD VSS pump_core_inv wn=4 wp=8 l=0.15
* about 1.95 pF, 10x MN's gate and wiring
XCB1 GN bst sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCB2 GN bst sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends pump_core_side


* === pump_core_pumpcap: 50 pF pump capacitor, 28 MIM units ====================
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


* === pump_core_seg: one driver segment ========================================
.subckt pump_core_seg VDD VSS DRV EN IB B
* tapered chain: its length sets the start after the pull-down's release
XN selb DRV EN VDD VSS pump_core_nand2 wn=0.84 wp=0.84
XI1 s1  selb VDD VSS pump_core_inv wn=0.42 wp=0.84 l=0.15
XI2 s2b s1   VDD VSS pump_core_inv wn=0.65 wp=1.3  l=0.15
XI3 s3  s2b  VDD VSS pump_core_inv wn=1    wp=2    l=0.15
XI4 swg s3   VDD VSS pump_core_inv wn=1.5  wp=3    l=0.15
* 48 unit fingers of the side's diode (W 2.6 L 1): about 201 uA at tt from a 4.3 uA
* diode current, drain 0.5 V under VDD (bias_loop)
XCS csd IB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.377 as=0.377 pd=2.89 ps=2.89 m=48
* w=20: headroom at ss_cold; two segments 5.80 to 6.04 pC from w=15 (seg_charge)
XSW B swg csd VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends pump_core_seg


* === pump_core_vhsel: VH, the higher of RAIL and VDD ==========================
.subckt pump_core_vhsel VDD VSS RAIL HOLD VH cmpb
* --- Comparison of RAIL with VDD ----------------------------------------------
* A plain cross-coupled pair conducts only beyond its 1 V threshold: the switches'
* gates are driven from this comparison instead.
XM0 nb nb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* about 300 kohm: 2.2 uA at tt, 2.0 at ss_cold, for speed at 2.5 mV/ns
XR0 nb VSS VSS sky130_fd_pr__res_high_po_0p35 l=300
XM2 nr  nb VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
XN1 nr  nr VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
XM1 cmp nb RAIL RAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* w=1.5: three quarters of XN1, so VH takes RAIL as RAIL reaches VDD
XN2 cmp nr VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.9 as=0.9 pd=4.2 ps=4.2
* hysteresis while VDD is the higher
XN3 cmp nr   hys VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6   ad=0.252 as=0.252 pd=2.04 ps=2.04
XN4 hys cmpb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.6   as=0.6   pd=3.2  ps=3.2

* --- VDD held through HOLD ----------------------------------------------------
* l=2: outweighs XM1 near RAIL = VDD, yields once RAIL leads VDD by 0.1..0.15 V
XHS cmp HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04

* --- Selector -----------------------------------------------------------------
* cmpb low selects RAIL, cmpbb low selects VDD
XI1 cmpb  cmp  VH VSS pump_core_hvinv wn=1 wp=2 l=0.5
XI2 cmpbb cmpb VH VSS pump_core_hvinv wn=1 wp=2 l=0.5
* w=60: recharge the reservoir within a ns of a shifter edge
XSR VH cmpb  RAIL VH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
XSD VH cmpbb VDD  VH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=36 as=36 pd=121.2 ps=121.2
.ends pump_core_vhsel


* === pump_core gates: 1.8 V static gates and a VH inverter ====================
.subckt pump_core_inv Y A VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_core_inv

.subckt pump_core_nand2 Y A B VDD VSS wn=0.84 wp=0.84
XMN1 Y  A n1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_core_nand2

.subckt pump_core_nand3 Y A B C VDD VSS wn=1 wp=1
XMN1 Y  A n1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B n2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 Y  C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_core_nand3

.subckt pump_core_hvinv Y A VH VSS wn=1 wp=2 l=0.5
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.6*wn} as={0.6*wn} pd={2*(wn+0.6)} ps={2*(wn+0.6)}
XMP Y A VH  VH  sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.6*wp} as={0.6*wp} pd={2*(wp+0.6)} ps={2*(wp+0.6)}
.ends pump_core_hvinv
