* ==============================================================================
* warmup: VDD warm-up detector with 100 mV hysteresis
* ==============================================================================

.subckt warmup VDD VSS VREF WARM

* --- Divider ------------------------------------------------------------------
* 15 units of res_high_po 0.35 x 100 um, about 100 kohm each, bodies on VSS
XRX  VDD   ntop  VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT1 ntop  nt1   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT2 nt1   ntap  VSS sky130_fd_pr__res_high_po_0p35 l=100
XRM1 ntap  nm1   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRM2 nm1   nm2   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRM3 nm2   nm3   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRM4 nm3   nclmp VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB1 nclmp nb1   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB2 nb1   nb2   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB3 nb2   nb3   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB4 nb3   nb4   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB5 nb4   nb5   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB6 nb5   nb6   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB7 nb6   nb7   VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB8 nb7   VSS   VSS sky130_fd_pr__res_high_po_0p35 l=100
* hysteresis switch across RX, on while WARM = 0
XMPH ntop WARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- Bias ---------------------------------------------------------------------
* 800 kohm: 1.5 uA at 1.8 V
XRBI VDD nbias VSS sky130_fd_pr__res_high_po_0p35 l=800
* long channel: mirrors copy well at low drain voltage
XMNB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- First stage --------------------------------------------------------------
* tail
XMNT ntail nbias VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: long L lowers the sources (headroom)
XMN1 nd1   ntap  ntail VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 nd2   VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror: lvt for headroom; 16 um2 each for the trips' sigma
XMP3 nd2 nd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 nd1 nd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- Second stage -------------------------------------------------------------
* small: little load on nd1, current near the sink's
XMP5 nstg nd1   nps VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
* series switch, opened by the supply-low clamp
XMPG nps  nckb  VDD VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: holds nstg low unless MP5 turns on
XMNS nstg nbias VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Supply-low clamp ---------------------------------------------------------
* nckb = VDD while VDD is below about 1.1 V (tt), well below the rising trip
XMND nckh nclmp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK nkr nckh VSS sky130_fd_pr__res_high_po_0p35 l=500
* RK draws only while WARM = 1; lvt: conducts at VDD of 0.5..0.8 V
XMPK nkr nw2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* squaring inverters, skewed to the level held at low VDD
XI4 nckn nckh VDD VSS warmup_inv wn=1    wp=0.42
XI5 nckb nckn VDD VSS warmup_inv wn=0.42 wp=1
* holds nstg low while nckb is high
XMNC nstg nckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- Output -------------------------------------------------------------------
* WARM = not nstg; each stage skewed to the level it holds at low VDD
XI1 nw1  nstg VDD VSS warmup_inv wn=0.42 wp=1
XI2 nw2  nw1  VDD VSS warmup_inv wn=1    wp=0.42
XI3 WARM nw2  VDD VSS warmup_inv wn=0.65 wp=2

.ends warmup

* --- Inverter -----------------------------------------------------------------
* The PMOS is lvt so that the chain still drives WARM high at VDD = 0.8 V; L 0.5 keeps
* its leakage at ff 85 C near 30 nA.
.subckt warmup_inv out in vp vn wn=0.42 wp=0.84
XMN out in vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends warmup_inv
