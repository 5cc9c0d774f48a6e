* warmup: Codalift warm-up detector (VDD-sensing comparator with 100 mV hysteresis).
* Ports: VDD VSS VREF WARM
* VDD   supply being sensed (also the comparator's supply)
* VREF  1.2 V reference: drives one gate only, no DC current drawn from it
* WARM  1 while VDD is low (below 1.40 V falling, 1.50 V rising), 0 once VDD is up;
*       a full-swing VDD-domain logic output (it resets seg_ctrl asynchronously)
*
* How it works
* - A res_high_po divider of 15 equal units, each its own instance: VDD - RX (1 unit) -
*   ntop - 2 units - ntap - 4 units - nclmp - 8 units - VSS. While WARM = 1, ntap =
*   12/15 VDD: it meets VREF at VDD = 1.2 x 15/12 = 1.50 V (rising trip). Once WARM = 0,
*   MPH shorts RX and ntap = 12/14 VDD: it meets VREF at 1.2 x 14/12 = 1.40 V (falling
*   trip). The hysteresis is positive feedback set by a resistor ratio, not by devices.
* - Comparator: NMOS pair (MN1 on ntap, MN2 on VREF) with a PMOS mirror load, then a
*   PMOS common-source stage (MP5) into an NMOS sink. The tail and the sink are mirrors
*   of MNB, fed from VDD through RB (about 1.5 uA at 1.8 V): nothing is self-biased.
* - Headroom: at VDD = 1.36 V the pair's sources sit near 1.2 - 0.7 V, and the mirror's
*   diode must stay above them. pfet_01v8 with L >= 0.5 um has |Vgs| of about 0.9..1.2 V at
*   this current in the kit's models, which leaves no room; pfet_01v8_lvt (0.55 V at
*   tt, 0.71 V at ss -20 C) does. The input pair is long (L = 4 um), which raises its
*   Vgs and puts its sources lower.
* - Default: nstg (high = "VDD is up") is pulled down by the sink; WARM is its inverse
*   through three inverters, so WARM follows VDD high unless the comparator actively
*   drives nstg up.
* - Supply-low clamp, for VDD below about 1.0..1.25 V whatever VREF does (a reference
*   still rising would otherwise let the pair release early): MND on the lower tap nclmp
*   (8/15 VDD) against the resistor RK gives nckh, squared up by two inverters into
*   nckb, high while VDD is low. nckb opens MPG (in series with MP5) and turns MNC on
*   (nstg low), so WARM stays high. RK only draws while WARM = 1 (MPK).
* Current from VDD at 1.8 V: divider 1.2 uA, RB 1.5 uA, tail 1.5 uA, stage two 1.5 uA
* (while WARM = 0); the clamp draws only while WARM = 1.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (estimates until layout).
* Simulated (benches/warmup_trip.sp, schematic, 30 mismatch samples at each of tt, ss_cold,
* ff_hot): rising trip 1.495..1.515 V, falling 1.375..1.402 V, WARM = VDD at VDD = 0.8 V.
* The ramp (about 0.1 mV/ns) adds about +6 / -7 mV to the trips at tt: a 4x slower ramp
* gave 1.502 / 1.400 V.

.subckt warmup VDD VSS VREF WARM

* --- divider: 15 units of res_high_po 0.35 um x 100 um (about 100 kohm each) ---
* 0.35 um wide keeps the 1.5 Mohm string short; each unit has 35 um2, sigma about 0.35 %
* a unit, about 1 mV on the trips (an estimate). The bodies sit on VSS.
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
* hysteresis switch across RX: on while WARM = 0; Ron about 2 kohm, 2 % of one unit
XMPH ntop WARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- bias: RB from VDD into a diode; (VDD - 0.65 V) / 800 kohm, 1.5 uA at 1.8 V ---
XRBI VDD nbias VSS sky130_fd_pr__res_high_po_0p35 l=800
* long channel so the tail and sink mirrors copy it well at low drain voltage
XMNB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- first stage: NMOS pair, PMOS (lvt) mirror load ---
* tail 1:1 with MNB
XMNT ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: 16 um2 each for offset; long L raises Vgs, so the sources sit lower (headroom)
XMN1 nd1 ntap ntail VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 nd2 VREF ntail VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror: lvt for headroom (see above), 16 um2 each: with 4 um2 (w=4 l=1) the mirror's
* offset dominated and the trips' sigma was 9.8 mV (warmup_trip, tt, 30 samples); now
* 4.5 mV. Larger still (w=16 l=4) gave 3.6 mV but a slower decision (+12 mV hysteresis).
XMP3 nd2 nd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 nd1 nd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- second stage: PMOS common source into an NMOS sink ---
* small so nd1 carries little capacitance (fast decision); its current at balance is
* near the sink's, which keeps the systematic offset small. Its source goes through
* MPG, which the supply-low clamp opens.
XMP5 nstg nd1 nps VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPG: series switch, on (gate low) once the clamp lets go; 2 um: a few kohm, no drop
XMPG nps nckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink 1:1 with MNB: holds nstg low unless MP5 turns on
XMNS nstg nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- supply-low clamp: nckb = VDD while VDD is below about 1.1 V (tt) ---
* MND senses nclmp (8/15 VDD while WARM = 1) against RK: nckh falls through VDD/2 at
* VDD of about 1.10 V (tt), 1.20 V (ss -20 C), 1.00 V (ff 85 C) in a DC sweep of this
* pair alone: well below the rising trip. Below it RK (a resistor, so it works at any
* VDD) holds nckh at VDD, while MND, at half of VDD on its gate, is nearly off.
XMND nckh nclmp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK nkr nckh VSS sky130_fd_pr__res_high_po_0p35 l=500
* MPK: RK's current (up to 1.4 uA) flows only while WARM = 1 (start-up): nw2 = not WARM.
* lvt so that it still conducts at VDD of 0.5..0.8 V
XMPK nkr nw2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two inverters square nckh up into nckb (full swing, high = supply low); each is skewed
* towards the level it must hold at low VDD (XI4 low: wide NMOS; XI5 high: wide PMOS)
XI4 nckn nckh VDD VSS warmup_inv wn=1 wp=0.42
XI5 nckb nckn VDD VSS warmup_inv wn=0.42 wp=1
* MNC: holds nstg low while nckb is high (MPG has cut MP5 off, so there is no fight)
XMNC nstg nckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- output: three inverters, WARM = not nstg, last stage sized for seg_ctrl's reset net ---
* Each is skewed towards the level it holds while VDD is low (0.5..1 V, where the narrow
* NMOS of a minimum inverter can have a threshold of 0.7..0.8 V in a mismatch sample at
* ff 85 C): XI1 high (wide PMOS), XI2 low (wide NMOS), XI3 high (wide PMOS).
XI1 nw1 nstg VDD VSS warmup_inv wn=0.42 wp=1
XI2 nw2 nw1 VDD VSS warmup_inv wn=1 wp=0.42
XI3 WARM nw2 VDD VSS warmup_inv wn=0.65 wp=2

.ends warmup

* inverter: out in. The PMOS is lvt (|Vt| about 0.5..0.6 V at ss -20 C, against about
* 0.8 V for pfet_01v8) so the chain still drives WARM high at VDD = 0.8 V at every corner
* and in every mismatch sample; L = 0.5 um keeps its leakage at ff 85 C near 30 nA (at
* L = 0.35 um the five inverters leaked about 1.4 uA there).
.subckt warmup_inv out in vp vn wn=0.42 wp=0.84
XMN out in vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends warmup_inv
