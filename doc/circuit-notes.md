# Codalift circuit and bench notes

These notes hold the reasoning behind the sizes, timing and bench set-ups of each block and
bench. The files themselves carry only labels and short reasons. Each figure names the run
that made it.

## 1. bias (ip/bias.spice)

Junction areas: 1.8 V devices ad = as = 0.29 W, pd = ps = 2 (W + 0.29); native devices
ad = as = 0.6 W, pd = ps = 2 (W + 0.6) (estimates until layout).

## 2. codalift (ip/codalift.spice)

The top level of the Codalift regulated voltage doubler has the ports VDD VSS CLK VREF
RAIL. VDD is the 1.8 V supply (1.62..1.98 V). CLK is the 20 MHz clock from the sensor,
0..VDD. VREF is the 1.2 V reference from the sensor (gates only, no DC current drawn).
RAIL is the regulated 2.8 V output (2.70..2.90 V) into the pixel array's 200 pF.

The subcircuit wires the leaf blocks; the whole-IP benches .include this file. It is never
a listed cell: each leaf is listed in the sign-off configuration on its own.

Loop, one CLK edge at a time (architecture, "Timing"): CK2 registers the three latched
comparator decisions in seg_ctrl, which sets EN1..EN4 by priority; CKS then strobes the
comparators anew; the next pump window (CKA or CKB) drives the enabled segments.

Instance roles: the compensated divider gives each comparator its own reference node; the
warm-up detector holds WARM = 1 until VDD passes 1.5 V (100 mV hysteresis); the segment
bias sinks two currents, IBA and IBB, set by VREF over a resistor, one into each side's
mirror diode in the pump core; the segment
control is kit standard cells (build/seg_ctrl.spice, from rtl/seg_ctrl.sv); the pump core
is two sides x four segments, MP gate drives, switches, 2 x 50 pF.

Wire loads between blocks are estimates until layout: about 0.2 fF/um, routes of
50..150 um across the block.

## 3. strongarm (ip/strongarm.spice)

The Codalift rail comparator is a StrongARM latch and an SR latch (NOR, behind two equal
inverters). Its ports are VDD VSS CKS INP INN OUT. CKS is the strobe: the latch evaluates
while it is high (about 3..6 ns) and resets (all inner nodes to VDD) while it is low. INP
is the tap of the rail divider (about 1.2 V at the threshold). INN is the comparator's own
reference node (1.2 V, from VREF through the divider block). OUT is 1 when INP > INN at
the last strobe; the SR latch holds it between strobes (full swing; it changes only after
CKS rises, so CK2 >= 0.5 ns earlier reads the previous decision).

Self-timed tail: the tail switch (W 2, L 0.5, drawn as two mirrored halves) is in series
with devices gated by the latch outputs, so evaluation stops soon after the decision
rather than at the end of CKS. Two stacks stand in parallel, xa above xb in one and below
in the other, so xa and xb see the same load (one stack alone gave 0.6 mV of input
offset). The stacks lose drive as xa and xb fall, and so slow the regeneration; at
W 0.5 with a W 1, L 1 tail the drawn latch had not resolved a 2 mV input when CKS fell at
85 C and 1.62 V, and the SR latch kept the previous decision (design notes, "Thresholds on
a falling rail"). The tail, the stacks (W 1) and the cross-coupled pairs are sized so
that the latch resolves 0.2 mV at the input within the strobe there.

Measured (benches/sa_decision.sp, the drawn comparator extracted, strobed by clkgen,
20 mV overdrive): CKS rise to OUT at VDD/2 at most 1.55 ns at tt, 2.34 ns at ss_cold and
1.28 ns at ff_hot; supply current at 40 MHz of strobes, OUT toggling into 5 fF, 7.1 uA at
tt, 6.4 uA at ss_cold and 8.2 uA at ff_hot (the comparator drawn before the change above:
6.3, 5.6 and 7.9 uA).

At the strobe the input pair's channel forms as its source node falls, and the kit's 40/60
charge partition pushes part of that charge out of the drains: dp/dn rise above VDD for
about 0.5 ns (to 2.14 V at tt, 2.39 V at ff_hot; M1/M2 Vds stays <= 1.9 V). W = 16, L = 1
(rather than 8 x 2) doubles the drain capacitance that takes it.

Input pair: W.L = 16 um2 a device (Vth sigma 3.356 mV/sqrt(16) = 0.84 mV, about 1.2 mV
for the pair); W/L = 16 for gm, and for the drain capacitance above.

Cross-coupled NMOS and PMOS: W 1.5, L 0.25. The short channel gives the regeneration
that settles within the strobe at 85 C and 1.62 V; W 1.5 keeps W.L at 0.375 um2 (0.5 at
the former L 0.5), and the latch's offset is divided by the input stage's integration
gain. Reset devices are of minimum size (small loads).

Layout: the input pair (INP's half, the tail's two halves, INN's half) and the latch
(xa's half with the devices gated by xb, xb's mirror half gated by xa) are drawn
mirror-symmetric, so that each net's wiring capacitance nearly equals its twin's (CKS
to xa and to xb within 0.02 fF in the extraction). Wiring that
loaded xb from CKS with 0.33 fF more than xa moved the input offset by 2.4 to 3.5 mV
by itself (copies of the extracted netlist with that one capacitor equalised, two tail
sizes).

Output: xa and xb each drive one equal inverter, whose load does not depend on the held
decision (a NAND latch straight on xa/xb loaded them by its state: 2 mV of hysteresis at
the input); then a NOR SR latch: ia high sets OUT = 1, ib high clears it. strongarm_inv
is Y = NOT(A) with a minimum NMOS and a PMOS twice as wide; strongarm_nor2 is
Y = NOT(A+B) with series PMOS twice as wide.

All devices are 1.8 V thin-oxide: every node is in the VDD domain, inputs <= 1.4 V.
Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (estimates until layout).

## 4. clkgen (ip/clkgen.spice)

Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (estimates until layout).

The estimated wire loads on CKA, CKB, CK2 and CKS take about 0.2 fF/um of met1/met2,
until layout.

Schmitt trigger (inverting): MP3 and MN3 feed the output back into the middle of each
stack. The long channels of MP1, MN1, MP3 and MN3 limit the current that flows through
them while the slow RC edge crosses the thresholds.

## 5. warmup (ip/warmup.spice)

The Codalift warm-up detector is a VDD-sensing comparator with 100 mV hysteresis. Its
ports are VDD VSS VREF WARM. VDD is the supply being sensed (also the comparator's
supply). VREF is the 1.2 V reference: it drives one gate only, no DC current is drawn
from it. WARM is 1 while VDD is low (below 1.40 V falling, 1.50 V rising) and 0 once VDD
is up; it is a full-swing VDD-domain logic output (it resets seg_ctrl asynchronously).

How it works:

- A res_high_po divider of 15 equal units, each its own instance: VDD - RX (1 unit) -
  ntop - 2 units - ntap - 4 units - nclmp - 8 units - VSS. While WARM = 1, ntap =
  12/15 VDD: it meets VREF at VDD = 1.2 x 15/12 = 1.50 V (rising trip). Once WARM = 0,
  MPH shorts RX and ntap = 12/14 VDD: it meets VREF at 1.2 x 14/12 = 1.40 V (falling
  trip). The hysteresis is positive feedback set by a resistor ratio, not by devices.
- Comparator: NMOS pair (MN1 on ntap, MN2 on VREF) with a PMOS mirror load, then a PMOS
  common-source stage (MP5) into an NMOS sink. The tail and the sink are mirrors of MNB,
  fed from VDD through RB (about 1.5 uA at 1.8 V): nothing is self-biased.
- Headroom: at VDD = 1.36 V the pair's sources sit near 1.2 - 0.7 V, and the mirror's
  diode must stay above them. pfet_01v8 with L >= 0.5 um has |Vgs| of about 0.9..1.2 V
  at this current in the kit's models, which leaves no room; pfet_01v8_lvt (0.55 V at tt,
  0.71 V at ss -20 C) does. The input pair is long (L = 4 um), which raises its Vgs and
  puts its sources lower.
- Default: nstg (high = "VDD is up") is pulled down by the sink; WARM is its inverse
  through three inverters, so WARM follows VDD high unless the comparator actively drives
  nstg up.
- Supply-low clamp, for VDD below about 1.0..1.25 V whatever VREF does (a reference still
  rising would otherwise let the pair release early): MND on the lower tap nclmp
  (8/15 VDD) against the resistor RK gives nckh, squared up by two inverters into nckb,
  high while VDD is low. nckb opens MPG (in series with MP5) and turns MNC on (nstg low),
  so WARM stays high. RK only draws while WARM = 1 (MPK).

Current from VDD at 1.8 V: divider 1.2 uA, RB 1.5 uA, tail 1.5 uA, stage two 1.5 uA
(while WARM = 0); the clamp draws only while WARM = 1. Junction areas: ad = as =
0.29 um x W, pd = ps = 2 (W + 0.29) um (estimates until layout).

Simulated (benches/warmup_trip.sp, schematic, 30 mismatch samples at each of tt,
ss_cold, ff_hot): rising trip 1.495..1.515 V, falling 1.375..1.402 V, WARM = VDD at
VDD = 0.8 V. The ramp (about 0.1 mV/ns) adds about +6 / -7 mV to the trips at tt: a 4x
slower ramp gave 1.502 / 1.400 V.

Divider: 15 units of res_high_po 0.35 um x 100 um (about 100 kohm each). 0.35 um wide
keeps the 1.5 Mohm string short; each unit has 35 um2, sigma about 0.35 % a unit, about
1 mV on the trips (an estimate). The bodies sit on VSS. The hysteresis switch MPH across
RX is on while WARM = 0; its Ron is about 2 kohm, 2 % of one unit.

Bias: RB from VDD into a diode; (VDD - 0.65 V) / 800 kohm, 1.5 uA at 1.8 V. MNB has a
long channel so the tail and sink mirrors copy it well at low drain voltage.

First stage: the tail is 1:1 with MNB. The pair is 16 um2 each for offset; its long L
raises Vgs, so the sources sit lower (headroom). The mirror is lvt for headroom, 16 um2
each: with 4 um2 (w=4 l=1) the mirror's offset dominated and the trips' sigma was 9.8 mV
(warmup_trip, tt, 30 samples); now 4.5 mV. Larger still (w=16 l=4) gave 3.6 mV but a
slower decision (+12 mV hysteresis).

Second stage: MP5 is small so nd1 carries little capacitance (fast decision); its
current at balance is near the sink's, which keeps the systematic offset small. Its
source goes through MPG, which the supply-low clamp opens. MPG is a series switch, on
(gate low) once the clamp lets go; 2 um: a few kohm, no drop. The sink MNS is 1:1 with
MNB and holds nstg low unless MP5 turns on.

Supply-low clamp: nckb = VDD while VDD is below about 1.1 V (tt). MND senses nclmp
(8/15 VDD while WARM = 1) against RK: nckh falls through VDD/2 at VDD of about 1.10 V
(tt), 1.20 V (ss -20 C), 1.00 V (ff 85 C) in a DC sweep of this pair alone: well below
the rising trip. Below it RK (a resistor, so it works at any VDD) holds nckh at VDD,
while MND, at half of VDD on its gate, is nearly off. MPK: RK's current (up to 1.4 uA)
flows only while WARM = 1 (start-up): nw2 = not WARM. MPK is lvt so that it still
conducts at VDD of 0.5..0.8 V. Two inverters square nckh up into nckb (full swing,
high = supply low); each is skewed towards the level it must hold at low VDD (XI4 low:
wide NMOS; XI5 high: wide PMOS). MNC holds nstg low while nckb is high (MPG has cut MP5
off, so there is no fight).

Output: three inverters, WARM = not nstg, last stage sized for seg_ctrl's reset net. Each
is skewed towards the level it holds while VDD is low (0.5..1 V, where the narrow NMOS of
a minimum inverter can have a threshold of 0.7..0.8 V in a mismatch sample at ff 85 C):
XI1 high (wide PMOS), XI2 low (wide NMOS), XI3 high (wide PMOS).

Inverter warmup_inv (out in): the PMOS is lvt (|Vt| about 0.5..0.6 V at ss -20 C, against
about 0.8 V for pfet_01v8) so the chain still drives WARM high at VDD = 0.8 V at every
corner and in every mismatch sample; L = 0.5 um keeps its leakage at ff 85 C near 30 nA
(at L = 0.35 um the five inverters leaked about 1.4 uA there).

## 6. divider (ip/divider.spice)

The Codalift rail divider gives the comparators their taps and reference nodes. Its ports
are RAIL VREF VSS T275 T280 T285 R275 R280 R285. RAIL is the regulated rail
(2.70..2.90 V). VREF is the sensor's 1.2 V reference: it feeds gates only (no DC path
from VREF here). T275, T280, T285 are taps at 1.2 V when RAIL = 2.75, 2.80, 2.85 V (to
each StrongARM's INP). R275, R280, R285 are each comparator's own reference node (to its
INN): VREF through res_high_po, decoupled by a MIM equal to its tap's capacitance, so a
strobe's kickback moves both inputs alike (review finding F3).

Resistive string, RAIL to VSS, about 1.40 Mohm (2.0 uA at 2.8 V):
VSS - 62 units - T285 - R_a - T280 - R_b - T275 - 83 units - RAIL. The unit is
res_high_po, w = 1.41, l = 40 (230.7 ohm/um body + 221 ohm head = 9504 ohm). 62 units =
589.3 kohm = (1.2/2.85) R_total; 83 units = 788.9 kohm = (1 - 1.2/2.75) R_total (within
43 ohm: +0.09 mV on the rail); R_a = 10.52 kohm (l = 44.415), R_b = 10.91 kohm
(l = 46.074): of the unit's width and about its length, so the head's share (no
temperature coefficient) is the same in every resistor and the ratios hold from -20 to
85 C and at res high/low (computed from the kit's model: they move < 0.02 mV). Every unit
is its own instance (its own mismatch draw); in layout the 147 units form one array with
the two halves interleaved and dummies at the ends. Ratio mismatch (kit: body 2.06 %um,
head 6.3 %um^0.5): unit sigma about 28 ohm, tap ratio sigma about 0.8 mV referred to the
rail, 2.8 mV at 3.5 sigma (budget 4 mV). The bottom string's inner nodes are sb1..sb61,
the top string's st1..st82.

Capacitive divider in parallel: each tap has its own MIM pair Ca (RAIL to tap) and Cb
(tap to VSS), Ca + Cb = 3.0 pF, so the tap follows fast rail steps. Ca is Ca = k C + D:
D (in fF, for a rail moving at S, D x S is the current) is what the tap must be fed so
that a ramping rail leaves no lag there (uncompensated: about 7 mV on the rail at
40 mV/us). It is the string's own poly-to-substrate capacitance (0.93 pF, kit model;
first-order moment of the RC line: 164.4, 3.0 and 56.2 fF at T275, T280, T285, the tap
at 2.75 V taking most, below the long upper half) plus 34 fF a tap for the comparator's
input and the wire, fitted in the thresholds bench at tt: the tap's lead on its
reference node, sampled before each strobe, stays within +0.2..+1.3 mV (rail-referred)
over the 4 us rising ramp, and the thresholds fall on the nominal strobe rising (with
164.4/3.0/56.2 alone: lag growing to -3 mV). All MIMs have l = 25; the
bottom plate (c1, met3) sits on RAIL or VSS, never on a tap. The MIM sizes follow
2 fF/um2, C = 2f (w+0.15)(l+0.15).

Reference nodes: R_x from VREF through 1.03 Mohm and to VSS through a copy of the tap's
two MIMs (same w and l: equal capacitance at every corner). The three taps are joined by
the 10 kohm resistors between them, so their kickback settles as one node of about 9 pF
through the string's 344 kohm (tau about 3.1 us); 1.03 Mohm x 3.0 pF gives each
reference node the same time constant, so that while the rail is near the trips the two
inputs' kickback offsets build up and settle alike (with 340 kohm the reference settled
3 x faster: 1.4 mV of error). While the rail is far below the trips, as through the
warm-up hold, the kickback charges the taps and their reference nodes unequally: when
the rail then comes up, the thresholds read high and settle with the string's time
constant of about 3 us. The
1.03 Mohm resistor is res_high_po 0.35 um: no DC current flows, so its mismatch does not
matter (931 ohm/um + 685 ohm head).

Estimated wire loads, taps and reference nodes to the comparators: about 50 um of met2
each, 10 fF (estimates until layout), equal on both inputs.

## 7. pump_core (ip/pump_core.spice)

The Codalift charge-pump core holds the automatic driving buffer and the doubler. Its
ports are VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB. CKA and CKB are the
non-overlapping pump windows from clkgen (active high, VDD domain). EN1..EN4 are the
segment enables from seg_ctrl, priority codes 0000, 1000, 1100, 1111; each enters
through a buffer of two inverters in the shared column, whose second stage drives the
straps to both sides, so that seg_ctrl sees about 50 fF (bench en_load). HOLD is 1 in
warm-up: nothing pumps, both bottom plates are held low. IBA and IBB are the currents
from the bias block (5.9 uA each at tt) into each side's mirror diode XCD, pfet_01v8
W 2.6 / L 1 at VDD; the diode's gate, IBP inside the side, biases that side's legs.

Two sides, A (window CKA) and B (window CKB), each a pump_core_side:

- a 50 pF pump capacitor (28 MIM units), top plate T, bottom plate B;
- four equal driver segments that source a current mirrored from the side's diode into B while the side's
  driven window is open (window . EN_k . EN1 . not HOLD); no keepers (F10);
- the pass switch MP (T to RAIL, n-well switched to the higher of T and RAIL), whose
  gate swings down from VH by about 0.9 VDD through a coupling MIM driven by a VDD
  inverter chain from window . EN1 . not HOLD (F5), and is restored to VH by a pfet
  that the other side's MP gate turns on (D1);
- one strong pull-down on B, off in the driven window, fired only once a VDD-domain copy
  of MP's gate shows MP off, after a delay (F1);
- an nfet_g5v0d10v5 precharge switch MN (VDD to T) whose gate is bootstrapped to about
  2 VDD by a gate-boost MIM while the other side pumps and only once this side's B is
  held low (F2); a native diode VDD to T.

Shared: VH, the higher of RAIL and VDD, from a comparator-driven selector
(pump_core_vhsel), with a MIM reservoir; the cross-coupled precharge of the two boosted
gates; a native diode VDD to RAIL; the HOLD inverter (it drives two NAND3 inputs).

Stress: every device that can see more than 1.98 V is g5v0d10v5 or the 5 V native. T
reaches about RAIL + 0.1 V, the boosted gates 2 VDD (3.96 V at 1.98 V), RAIL up to 3.0 V,
VH = max(RAIL, VDD). MP's gate swings between VH and VH - 0.9 VDD; only pfet gates,
p+ drains in n-wells on VH and the MIM's top plate sit on it, so it forward-biases no
junction as long as it stays under VH + 0.5 V and over VSS - 0.5 V. B stays below VDD (T - B starts each window at VDD and T stays near
RAIL), so the segments and B's pull-down are 1.8 V devices. Junction areas: 1.8 V devices
ad = as = 0.29 W, pd = ps = 2 (W + 0.29); 5 V and native devices ad = as = 0.6 W,
pd = ps = 2 (W + 0.6) (estimates until layout).

Figures from benches/pump_phase.sp on the extracted core (`signoff sim`, the MP gate
drive of D1, the dynamic B sense of R2), tt / ss_cold / ff_hot, RAIL held at 2.80 V: net
charge a phase into RAIL 2.31 / 1.66 / 2.80 pC at EN 1000, 5.69 / 4.16 / 6.59 pC at 1100
(1.71 / 1.06 / 2.20 and 5.07 / 3.65 / 5.94 with the former VH-driven gate). The loss
table of a phase is in the design notes ("Loss table at code 1000, before and after").

Sides: CKO is the other side's window, which times this side's boost.

Cross-coupled precharge of the boosted MN gates: while one gate is boosted to about 2 VDD
it turns on the other side's device, which tops that gate up to VDD. W 2 / L 0.5
nfet_g5v0d10v5: it only restores leakage and the few mV the boost coupling loses. Body
on VDD: the devices share MN's isolated p-well (deep n-well tied to VH).

VH reservoir: 2 x 22 x 22 um MIM (about 2 pF) supplies the MP gates' restore and the
MP-off detector (tens of fC a phase since D1; 0.4 pC a pass-gate edge with the former
shifters) between the selector switch's recharges. Bottom plate on VSS.

Precharge diode VDD to RAIL (warm-up): native nfet_05v0_nvt, gate and drain on VDD: about
0.4 V of drop at the warm-up load (up to 100 uA); W 20 / L 1. Reverse-biased
(VGS = VDD - RAIL < 0) once pumping.

pump_core_side, one side of the doubler, has the ports VDD VSS RAIL VH CKW (own window)
CKO (other window) EN1..EN4 HOLDB IBP T GN MPG MPGO (its own and the other side's MP
gate: mpg_a and mpg_b, cross-coupled at the top). Driven window: drv = CKW . EN1 .
HOLDB (F5: no EN1, no pumping).

MP gate timing: drv, then d1b, d2, d3b, d4, d5b and d6, one inverter each (XG3 to
XG8), and cpd = not (d6 . bhl) (XG9, a NAND2 of W 6). At the opening the pull-down is
released two gates after drvb falls and the segments' switches close five gates after
drv (a NAND2 and four inverters); cpd falls once d6 is high and bhl has been set, that
is once T has reached RAIL (R2). The B sense is dynamic: while d6 is low, bsn is
precharged to VDD through two series pfets (XBP, gate d6; XBQ, gate RLOW; W 0.84); once
d6 is high it is pulled down by XBS2 (nfet_g5v0d10v5 W 0.84 / L 0.5, gate B), which
sinks 20 uA at VGS 1.01 / 1.17 / 1.31 V at ff_hot / tt / ss_cold (a DC sweep of the
device alone at VDS 1.8 V), about where T passes RAIL (B risen 0.82 / 1.0 / 1.18 V at
VDD 1.98 / 1.8 / 1.62 V), or by XBS4 (W 0.42, gate RLOW); XBI gives bhl = not bsn. With d6 high the
pull-up path is off, so the sense draws no static current as B rises (a read of the
circuit). RLOW is the VH
selector's cmpb, high while the rail is under VDD (start-up, the release), where T is
above the rail from the start and MP opens at once. At the closing cpd rises seven gates after drv falls, two
after the segments' switches have opened, whatever bhl, and MP is off (gate at RAIL -
0.3 V) 1.6 to 4.8 ns before the pull-down fires (detector below; pump_phase on the
extracted core, ff_hot to ss_cold).

MP gate coupling (D1): XCC, 2 x 22 x 22 um cap_mim_m3_1 (about 1.95 pF), top plate on
MP's gate, bottom plate on cpd, driven by XG9 (a NAND2, W 6 / 6) from VDD. The gate node carries
about 0.3 pF besides (MP's gate, the restore devices, XMD and 250 fF of extracted
wiring, of which 90 fF couples to cpd itself), so the gate swings by about 0.87 VDD:
from VH down to 1.20 V at tt, 1.35 V at ss_cold, 1.07 V at ff_hot (RAIL 2.8 V). The
swing's charge comes from VDD: the MIM's plates take nothing from VH. The MIMs sit above
each side's rows (layout), left of its spines.

MP gate restore: XRG (W 2 / L 0.5, in each side, source VH) has the other side's MP
gate as its gate: while one side's gate is coupled down, the other side's device holds
that side's gate at VH, and tops it up for the charge that VH's drift and leakage took
(the two gates are a cross-coupled pair; the windows never overlap, so the pair never
fights a falling gate). XRH (W 4 / L 0.5, gate d6) holds the gate at VH outside its own
window wherever neither gate is low: HOLD, no segment enabled, and the VDD ramp, where
cpd wakes up at about 0.95 V and lifts the floating gate through the MIM (up to 1 V over
a VH still at the rail without it, pump_release at ss_cold). In the window its gate is
at VDD and VSG = VH - VDD = 0.8..1.2 V, and it leaks 2 to 5 uA into the gate (tens of
fC a window). The gate thus stays within VH - 0.9 VDD and VH + 0.12 V at every corner;
the last 0.1 V is a transient of a few ns at the closing and, at 1111, at the opening,
where T's fast lift couples through MP's gate capacitance into the gate node faster
than XG9 holds cpd.

The former MP gate driver (pulled down by XLBN from d2, pulled up from VH by XLBP, whose
gate lxn came from the VH level shifter through XLI) is gone with the shifter. Its note
claimed that lxn fell before XLBN turned on, so that no current crowbarred from VH; the
extracted waveform at tt, code 1000, showed the opposite (design review D1, read again
for this change): 0.88 to 1.40 ns after CKA, d2 at 1.2..1.8 V and lxn still at
0.05..1.5 V, with more than 100 uA through both XLBP and XLBN, peak 566 uA through XLBP
at 1.08 ns: 0.22 pC from VH each opening.

Pass switch T to RAIL: MP pfet_g5v0d10v5 W 60 / L 0.5. Its gate now sits at VH - 0.87
VDD when on, so VSG is about 0.87 VDD + (T - VH), 1.5..1.8 V, not 2.8 V: W 60 (three times
the former W 20) gives about 270 ohm at tt (T 40 mV over RAIL at one segment's 148 uA)
and keeps B's headroom at ss_cold (210 mV at 1100, 180 with W 20 and the old driver).
Its gate's charge comes from VDD through the MIM. Body on its own n-well, switched by
two small devices (W 2 / L 0.5) so that the well follows the higher of T and RAIL.

Precharge: MN nfet_g5v0d10v5 W 80 / L 0.5, body on VDD (isolated p-well in a deep n-well
tied to VH): no body effect, so with its gate at about 1.9 VDD it has about 0.45 V of
overdrive at ss_cold, about 100 ohm: with the 45 ohm pull-down, tau about 7 ns on 50 pF,
and T settles to within a few mV of VDD in the other side's 19..22 ns window (F2), and
within 30 mV at the release (VDD 1.5 V, four segments into a 1.1 V rail). The native
diode VDD to T (warm-up and HOLD) is W 10 / L 1.

MP-off detector, a VDD-domain copy of MP's state (F1): XMD has MP's gate and sits on VH
(>= RAIL), so it turns off no later than MP. While MP conducts, XMD (W 4) holds dd high
through the native cascode XMK (gate VDD keeps dd in the VDD domain); once the window
closes, XMQ2 (W 0.42 / L 0.75), switched in by the small XMQ1 outside the driven window,
discharges dd when XMD turns off; L 0.75 is the shortest that keeps 1 ns between MP off
and the pull-down at ff_hot, and the pull-down no longer fires late at ss_cold (design
review D4; it was L 8, 10 ns, and T missed its precharge). XMQ1 is small so that drvb's edges do
not kick dd outside the VDD domain. dn = MP off; two long-channel inverters delay it so
that the pull-down fires >= 1 ns after MP's gate has reached RAIL - 0.3 V.

Bottom-plate pull-down: pdg = not drv . MP off: released at once when the window opens
(two gates from drvb, before the segments, six gates from drvb, and before cpd turns MP
on), fired only after the detector's delay when it closes; on whenever no
segment drives. nfet_01v8 W 14 / L 0.15: about 45 ohm, holds B low against the precharge
current (with MN, tau about 8 ns on 50 pF); small enough that its gate-drain charge,
pulled from B as its gate falls at the opening, stays near 1 % of a segment's charge.

Gate boost for MN, on while the other side's window is open and B is held low:
bst = CKO . pdgd, pdgd = pdg delayed by two L 1 inverters: B falls from about 1.2 V to
under 0.1 V within about 0.3 ns of the pull-down firing (T floats, so B sees only about
1.2 pF), and only then is T below VDD; the boost must not start before (a boosted MN
with T above VDD would return charge to VDD). It ends when the other window closes,
which is >= 2.8 ns before this side's opens. Boost MIM: 2 x 22 x 22 um, about 1.95 pF,
about 10x MN's gate (about 150 fF with its overlaps) and the node's wiring; top plate on
GN, bottom plate on the driver.

pump_core_pumpcap: 50 pF pump capacitor, 28 equal MIM units of 30 x 30 um (about
1.82 pF each at nominal), top plate (c0) on TOP, bottom plate (c1) on BOT.

pump_core_seg, one driver segment (ports VDD VSS DRV EN IBP B): sel = DRV . EN, through
a tapered chain (NAND2 0.84, four inverters 0.42/0.84 up to 1.5/3; its length sets the
segments' start after the pull-down's release) to the gate of a series switch. Last
stage: current source XCS, a mirror leg of the side's diode (pfet_01v8 W 124.8 / L 1, 48
times the diode's W 2.6 / L 1, about 220 uA at tt with its drain 0.5 V under VDD, where
the diode sits at VSD = VSG), and the switch XSW (pfet_01v8 W 20 / L 0.15). XCS runs at about 1.25 uA a square,
close to threshold, so it stays saturated down to about 0.25 V of VDS: B reaches about
1.3 V at ss_cold, where VDD is 1.62 V.

pump_core_vhsel, VH = the higher of RAIL and VDD (ports VDD VSS RAIL HOLD VH cmpb): two
pfet_g5v0d10v5 switches (XSR from RAIL, XSD from VDD) whose gates are driven to VSS or VH
by a comparison of RAIL with VDD, so the chosen one is fully on whatever the difference (a
plain cross-coupled pair conducts only beyond its ~1 V threshold). Comparison: XM0, a
pfet_g5v0d10v5 diode at VDD over a resistor, sets gate nb; XM2 (source VDD) and XM1
(source RAIL) are equal copies with gate nb. XM2's current is mirrored (XN1, XN2) against
XM1's: cmp rises when RAIL passes VDD. It works from about VDD = 1.3 V up, needs no VH of
its own, and draws about 3 x 2 uA. XM0..XM2 are W 4 / L 1, near weak inversion, so a few
% of current imbalance is a few mV. Hysteresis: XN3 (about 10 % of XN2) adds to the sink
while VDD is the higher (cmpb high). Trip points with a slow ramp (0.1 mV/ns; a test deck
of this subcircuit alone, 2 pF and 15 uA on VH): RAIL - VDD = +11..+15 mV rising,
-5..-13 mV falling (ss_cold, tt, ff_hot), and at 2 mV/ns the comparator's delay adds
about 35 mV: both measured with the former sizes (XR0 L 400, XN2 W 2, XN3 L 4) and not
rerun. XR0: 300 um of 0.35 um high-po, about 300 kohm: 2.2 uA at tt, 2.0 at ss_cold (DC
operating point; the comparator's speed at a crossing: RAIL rises up to about 2.5 mV/ns
at start-up); XN2 is W 1.5, three quarters of XN1. Through the warm-up hold XHS
(nfet_g5v0d10v5 W 0.42 / L 2, gate HOLD) pulls cmp low, so VH is on VDD while VDD
passes a rail held by its diode (design review D3); it yields once RAIL leads VDD by
0.115..0.145 V (a DC sweep of the selector alone, HOLD high, VDD 1.4 V, tt / ss_cold /
ff_hot), so a warm-up with the rail still charged leaves VH on RAIL. The VH-domain
inverters make cmpb (low selects RAIL) and cmpbb (low selects VDD); cmpb leaves the
selector as RLOW for the sides' B sense. Selector
switches W 60 / L 0.5 (about 100 ohm from RAIL at 2.8 V): they recharge the VH reservoir
within a ns after each shifter edge.

Gates: pump_core_inv is a static inverter of 1.8 V devices (ports Y A VDD VSS);
pump_core_nand2 is Y = NOT(A.B) and pump_core_nand3 is Y = NOT(A.B.C), 1.8 V devices;
pump_core_hvinv is a static inverter on VH of 5 V devices (ports Y A VH VSS).

## 8. bias_loop (benches/bias_loop.sp)

The deck includes the corner header and the bias netlist cut at the gate of XF, both
written by the bench command.

## 9. clk_timing (benches/clk_timing.sp)

Loads stand in for the next stages: 8 segment gates + shifter + pull-down logic a window
(about 60 fF), six flop clocks on CK2 (about 15 fF), three StrongARM tails and resets on
CKS (about 90 fF). The bench prints the window gap and widths in ns.

## 10. core_phase (benches/core_phase.sp)

Pump windows: non-overlapping, 20.6 ns each and open 5.2 ns after the edge, as clkgen's
at tt, 0.5 ns edges behind 100 ohm. IBA and IBB are ideal 5.9 uA sinks, the bias
block's output at tt, into the core's own diodes. HOLD holds for the first period, then
the code is 1100, each control behind 1 kohm. The rail is 200 pF and a stiff 2.8 V behind
50 ohm, with an ammeter at the pin. The net charge a phase into RAIL is taken over
10 periods (20 phases).

## 11. loadstep (benches/loadstep.sp)

VDD starts at 1.30 V (warm-up holds, seg_ctrl reset: a defined start), ramps to vlo in
0.2 us; from 0.5 us a 100 mV peak-to-peak 1 MHz square (1 ns edges) rides on it. vlo is
chosen so the square stays inside 1.62..1.98 V: vlo = min(max({vdd} - 0.05, 1.62), 1.88).
The load steps up at 2 us and down at 3.5 us; the rail is judged from 1.5 to 5 us.

Numerics, as in every whole-IP deck (benches/common/numerics.inc): the trapezoidal rule
with a charge tolerance of 1e-16 C, where no seg_ctrl flop changes state away from a CK2 edge (at the default
tolerances they did, with gear and the trapezoidal rule alike; design notes, "CI time"),
the KLU solver, and bypass, which leaves a device unevaluated while its voltages hold
within the tolerances (together 233 to 99 s for the first 0.6 us of regulate at tt,
100 uA; same section).
benches/common/trace.inc writes the rail, the load current and every flop's D and Q to
trace.txt, which scripts/stray_flips.py reads after the run (stray_flips).

## 12. regulate (benches/regulate.sp)

VDD starts at 1.30 V (warm-up holds the pump, seg_ctrl is reset: a defined start for
every latch), ramps to {vdd} in 0.2 us; the rail starts warm at 2.80 V. The window
1.5..3.5 us follows about 1.2 us of pumping from release; the run ends with it. The
power and segment count are bench-side B-sources (PIN, PLOAD, SEGS), since the deck's
control block runs the analysis and keeps only saved vectors. Prints (row units): rail_min
rail_max rail_mean (V), ripple_pp (mV), idd_avg (uA, from VDD), efficiency_pct (rail
power into the load over VDD power), and seg_mean (mean enabled segments in the window,
for the datasheet). Iref is the bench's load setting, an ideal current from its own
source (not VDD).

## 13. startup (benches/startup.sp)

VDD reaches 1.62 V at t162 = 10 us x 1.62 / {vdd}; the run goes on 3 us past it, and at
least to 12 us (2 us past the ramp's end).
settle_us: the last time the rail leaves or enters the band (2.65..2.95 V) after t162,
minus t162, floored at 0; 1000 is added if the rail is outside the band 10 ns before the
end of the run. A bench-side flag (outside the IP, not part of it) marks the rail out of
band. The load sinks 100 uA from the rail from the start (the mirror's output follows the
rail up; it takes its full current once the rail passes its saturation voltage).

## 14. top_sensing (benches/top_sensing.sp)

The whole IP with the rail held by a source behind 10 ohm at 2.775, 2.825 and 2.875 V,
400 and 700 ns apart (200 pF on the rail as in the other decks), from the same warm-up
start as regulate, 1 us. It reads the three comparator outputs at the end of each level
and prints wrong_bits, the number that differ from 100, 110 and 111 (row top_decisions),
and stray_flips. It is the short bench that the top-level divider slip fails.

## 15. pump_phase (benches/pump_phase.sp)

The rail is 200 pF plus a stiff 2.8 V source behind 50 ohm, so it stays at 2.80 V and
the charge the pump delivers per phase is the integral of the current out of the
pump's RAIL pin (ammeter Vmr) over whole clock periods, divided by the phases.
The enable code steps 0000, 1000, 1100, 1111 (HOLD = 1 for the first period), each
switched 1.5 ns after a CLK rising edge (seg_ctrl settles <= 1.5 ns after CK2):
  0000: 51.5..301.5 ns     measured 100..300 ns   (4 periods, 8 phases)
  1000: 301.5..1001.5 ns   measured 500..1000 ns  (10 periods, 20 phases)
  1100: 1001.5..1701.5 ns  measured 1200..1700 ns
  1111: 1701.5..2401.5 ns  measured 1900..2400 ns
Side A's pass switch and bottom-plate pull-down are observed through replicas: bench
E-sources copy their terminal voltages onto equal devices (same type and size as in
ip/pump_core.spice: MP pfet_g5v0d10v5 W 60 / L 0.5, pull-down nfet_01v8 W 14 / L 0.15;
keep them equal) whose currents pass through ammeters. MP_A's gate is the pump core's
net mpg_a (a port of the side since D1). The E-sources draw nothing.
Prints: q0_pc q1_pc q2_pc q4_pc (net charge into RAIL a phase), qrev_pc (charge from
RAIL back through MP_A a phase, all of it, at 1100), qrev_close_pc (the part of it that
flows after MP_A's gate has risen past RAIL - 0.3 V, F1), mpoff_pd_ns (worst over the
three codes: pull-down gate at 0.3 V minus MP gate at RAIL - 0.3 V), t_precharge_mv
(VDD - T_A at CKA's opening, worst of 1100 and 1111), qpd_pc / qpd_pct (pull-down
charge inside a driven window at 1100, and as % of one segment's net share q2/2),
vh_err_mv / vh_over_mv (VH - max(RAIL, VDD), lowest and highest after the first 100 ns),
idd_ua (pump core + bias at 1100), idd0_ua (the same at 0000), idd_clk_ua (clkgen),
shift_on_ns / shift_off_ns (CKA edge to MP's gate at the middle of its swing,
VH - VDD/2), mpg_over_mv / mpg_low_mv (MP_A's gate: its highest excursion above VH, and
its lowest voltage, after the first 100 ns), bhead_mv (VDD - peak of B_A
at 1100: the segments' headroom), boost_after_b_ns (MN_A's gate boost starts after B_A
has fallen below 0.1 V: must be > 0) and boost_end_ns (it has ended, GN_A back under
VDD + 0.2 V, before CKA opens: must be > 0), at 1100.

Bench details: an ammeter sits on each block's supply pin. The clock is a 0..VDD square,
1 ns edges, behind 200 ohm; CK2 and CKS carry the loads of six seg_ctrl flop clocks and
three StrongARM tails and resets. The reference is 1.2 V behind 5 kohm. The rail is
200 pF and a stiff 2.8 V source behind 50 ohm. Enables and HOLD are 0..VDD, 0.2 ns edges,
behind 1 kohm (seg_ctrl's kit cells). The replicas of side A's pass switch and pull-down
are bench instruments; i(Vamp) > 0: MP_A delivers into RAIL; < 0: RAIL flows back into
T_A; i(Vapd) > 0: the pull-down sinks current from B_A. Loss-table replicas, side A and
the VH selector (bench instruments): the boost driver's pull-up (pfet_01v8 W 8 / L 0.15),
i(Vabo) > 0 from VDD into bst_A; the VH selector's RAIL switch (pfet_g5v0d10v5 W 60 /
L 0.5), i(Vavh) > 0 from RAIL into VH. The derived signals (bench only) are the reverse
current through MP_A, all of it and after MP_A's gate passed RAIL - 0.3 V, the pull-down
current while CKA is open, VH against the higher supply at the pump core's pins, and
thresholds for timing.

Measures: reverse charge through MP_A per side-A phase (10 phases in 1200..1700 ns).
Loss table at 1000 (the 100 uA operating point), side A, per side-A phase (10 in
500..1000 ns): segment charge into B (over whole periods it equals what the pull-down
takes out of B), MP's net charge into RAIL (over whole periods it equals MN's precharge
into T), the lift (segment charge that never reaches RAIL: B's and T's parasitics, and
the charge that flows back through MP at the opening), the boost driver's charge, VH's
draw from RAIL (both sides, per phase of either side), the pull-down's in-window charge,
the pump core's whole draw from VDD. MP off (gate >= RAIL - 0.3 V) to pull-down firing
(its gate at 0.3 V), side A. T_A at CKA's opening, against VDD at the pump's pin.
Pull-down charge inside side A's driven windows at 1100. MP gate drive's delay, side A
at 1100: CKA at VDD/2 to MP's gate at VH - VDD/2. Segments' headroom: VDD - peak of B_A at 1100.
Gate boost timing, side A at 1100: after B_A is low, ended before CKA opens.

## 16. pump_release (benches/pump_release.sp)

VDD ramps from 0 to the release level vrel = 1.5 V in 1 us with HOLD = 1 (warm-up:
nothing pumps); RAIL is 200 pF held at 1.1 V by a source behind 50 ohm, as at the
release at ss_cold (VDD 1.5 V, RAIL about a diode below). HOLD falls 1.5 ns after the
CLK edge at 1.5 us with EN = 1111 (seg_ctrl's code for a low rail): MP's gates are
restored to VH = VDD = 1.5 V and swing down from it by about 0.9 VDD. From 2.3 to 2.8 us the rail source ramps to 2.0 V
(1.8 mV/ns, over twice the start-up's slope), so RAIL crosses VDD and VH's selector
must change over.
vrel = min(vdd, 1.5): 1.5 V at every corner (the corners' vdd are 1.62..1.98 V).
Side A's pass switch and pull-down are observed through replicas, as in pump_phase
(MP pfet_g5v0d10v5 W 60 / L 0.5, pull-down nfet_01v8 W 14 / L 0.15; keep them equal
to ip/pump_core.spice).
Prints: q4_rel_pc (net charge a phase into the 1.1 V rail, 1.8..2.3 us), qrev_close_pc
(reverse charge through MP_A after its gate passed RAIL - 0.3 V, a side-A phase),
mpoff_pd_ns, shift_on_ns, shift_off_ns (CKA edge to MP's gate at VH - VDD/2),
t_precharge_mv (VDD - T_A at CKA's opening), vh_rel_mv (VH - max(RAIL, VDD) at the
release), vh_err_mv / vh_over_mv (lowest and highest of it from 1.0 to 3.0 us, the
crossing included), vh_cross_mv (lowest during the crossing, 2.3..3.0 us),
mpg_over_mv / mpg_low_mv (MP_A's gate: highest above VH and lowest, 1.0 to 3.0 us).

Bench details: the rail is 200 pF and a source at 1.1 V behind 50 ohm, ramped to 2.0 V
from 2.3 to 2.8 us. HOLD and EN1..EN4 are at VDD level (they follow the supply ramp),
0.2 ns edges, 1 kohm. The replica of side A's pass switch is a bench instrument; the
derived signals are bench only. Charge a phase into the 1.1 V rail at 1111 (10 periods,
20 phases). MP off (gate >= RAIL - 0.3 V) to the pull-down's gate at 0.3 V, side A.

## 17. sa_decision (benches/sa_decision.sp)

CLK is a 0..VDD square (1 ns edges) behind 200 ohm into clkgen; its CKS strobes one
strongarm at every CLK edge (40 MHz of strobes). INN = {vref}; INP steps between
{vref}+20 mV and {vref}-20 mV half-way between strobes, so OUT toggles at every strobe.
The comparator has its own supply ammeter (Vsa) for its current. clkgen's other loads are
as in clk_timing; CKS also drives the two other comparators (an estimate). OUT carries
the next stage: a kit flop D input and its wire (estimate). The bench prints dec_rise_ns
and dec_fall_ns (CKS rise to OUT at VDD/2, ns), dec_max_ns, and isa_ua (the comparator's
average supply current over four strobes, uA).

## 18. seg_logic (benches/seg_logic.sp)

clk pulses (1.5 ns wide, like CK2) every 25 ns, rising at 5 ns + k x 25 ns (edge k).
Inputs change 12.5 ns after an edge, so they are stable at the next rise.

- edges 0..2: warm = 1 (inputs 000, which would decode to 1111): en = 0, hold = 1
- warm falls at 67.5 ns; edge 3: hold still 1, en still 0; edge 4: hold 0, en = 1111
- edges 5..10 walk the codes (c285 c280 c275): 001, 011, 111, 100 and 010
  (inconsistent), then 000; warm rises again at 267.5 ns (asynchronous reset).

Every source is 0..VDD with 0.2 ns edges behind a resistor; each output carries the load
it sees in the whole IP: the extracted pump core's (bench en_load at tt) and 20 fF of
top-level wire, 68 to 74 fF on EN1..EN4 and 89 fF on HOLD.
The bench prints the decoded enable code (EN1 = 1, EN2 = 2, EN3 = 4, EN4 = 8) and hold
(0/1) just before each next edge, and the clk-to-output delays in ns. The bench-side
readers load nothing.

## 19. thresholds (benches/thresholds.sp)

VDD {vdd} behind 1 ohm; CLK a 0..VDD square (1 ns edges) behind 200 ohm into clkgen;
VREF {vref} behind 5 kohm. The run has two parts. For its first two CLK periods clkgen
runs alone (the comparators are not strobed), and the run pauses at 110 ns: there the
control block reads, in the second period, when clkgen's cks_c (the input of its last
stage, XS4) falls and rises after each CLK edge, and its 20-80 % edge times. CLK then
stays low, and a copy of XS4 (the same kit devices and sizes, 25 fF of wire on its
output), driven by two pulse sources with those times, strobes the three comparators
at every former CLK edge (40 MHz) for the rest of the run. With clkgen running, a
strobe took about 150 accepted time points and 65 rejected ones, against 90 and 18 with
an ideal strobe (first 1.5 us, tt, 85 C, 1.62 V); clkgen's outputs steer nothing but
CKS in this bench. Without mismatch, the trips of this bench and of one that clkgen
strobes throughout agree within 0.001 mV there.

The rail: a source behind 10 ohm with the 200 pF rail capacitor, held at 2.72 V until
t0 = 150 ns, ramping to 2.88 V, held there for ten strobes (0.25 us), then ramping back
to 2.72 V, 7.55 us in all. It crosses the 40 mV within 20 mV of each nominal trip (2.73
to 2.77, 2.78 to 2.82 and 2.83 to 2.87 V) in 45 strobes (0.89 mV a strobe), and moves
5 mV a strobe between those bands and at the ends, where a trip would fail its row
anyway and its figure is coarse. Each comparator output carries the top level's 10 fF
of wire and about 8 fF of seg_ctrl's flop inputs (18 fF). clkgen's other outputs carry
their estimated loads (pump windows, seg_ctrl flop clocks).

A bench-only track-and-hold (ideal switch, buffered) follows the rail while CKS is low and
holds it while CKS is high, so v(RAILSH) at a change of C_x is the rail at the strobe that
changed it. A trip is half a rail step (0.44 mV) before that strobe: the midpoint between
the strobe that changed the decision and the one before it. The SR latches start at 0
(rail below every threshold). The rising trip is C_x's first rise, the falling trip its
first fall after the dwell.

The bench prints each comparator's rising and falling trips (err_275_rise_mv,
err_275_fall_mv and so on, trip minus nominal, mV). Under the names that the threshold
rows read it prints, for each comparator, the trip farther from nominal (err_275_mv,
err_280_mv, err_285_mv), and the smallest gap between neighbouring trips of either
direction (gap_min_mv), so that each row judges both trips. It also prints the strobe
timing it read (r_td, r_pw, r_fall, r_rise after a CLK rise; f_... after a fall).

The copy of XS4 sits in a subcircuit of the deck without parameters: a top-level
instance of clkgen_inv with its size parameters left a mismatch sample with its three
comparators tripping within 0.002 mV of one another (design notes, "Thresholds on a
falling rail"). It comes after the comparators in the deck, so that
each sample's draws for the divider and the comparators are those of the earlier form.

Numerics: reltol 1e-4, a largest step of 1 ns, KLU and bypass. Near its trip the
comparator resolves a fraction of a millivolt on xa and xb, and at the default reltol
(1e-3, 1.6 mV on a 1.6 V node) the decisions there followed the step: halving a 0.25 ns
step moved trips by up to 3 mV, and some comparators changed their decision at every
strobe for four strobes (copies of two mismatch samples at 85 C, 1.62 V, on an earlier
8.5 us ramp at 1 mV a strobe). At reltol 1e-4, steps of 1, 0.5 and 0.25 ns gave the
same trips within 0.4 mV on those samples, as did reltol 1e-5 at 0.125 ns. On this
bench, at 85 C and 1.62 V with typical and with slow transistors, 30 samples each, a
largest step of 0.5 ns in place of 1 ns moved 19 of the 360 trips, each by one strobe
(at most 0.89 mV), and left every row's worst figure as it was (`signoff sim` of
signoff/thresholds_hot.toml and of a copy of it whose deck runs at 0.5 ns).

## 20. warmup_trip (benches/warmup_trip.sp)

VDD comes from a PWL source behind 1 ohm: 0 to 1.25 V in 2 us, then slowly (6 us) to
{vdd}, 1 us flat, then slowly (6 us) back to 1.25 V. VREF = {vref} behind 5 kohm. WARM is
loaded with about 20 fF (six reset inputs of seg_ctrl and a wire). A second instance sees
VREF = 0 through 5 kohm (a reference not yet up): its WARM must stay high until the
supply-low clamp lets go. The bench-side reader is WARM minus half of VDD (it crosses zero
when WARM switches).

The bench prints VDD at WARM's crossings of VDD/2 (V), the hysteresis (mV), WARM at
VDD = 0.8 V on the way up (V), the no-reference release (V) and the supply current at
{vdd} (uA).

## 21. whole_ip (benches/common/whole_ip.inc)

Bench surroundings shared by the whole-IP decks (regulate, startup, loadstep, top_sensing). Included by
each deck; the deck itself sets VDD (node VDDS behind 1 ohm into VDD) and the sink's
reference current Iref (from its own source into IREF, never from VDD).

CLK: a 0..VDD square at {fclk}, 1 ns edges, behind 200 ohm (the sensor's clock driver, on
the same supply: its high level follows the bench supply VDDS, so the clock rises with VDD
at start-up and rides the supply square of loadstep). Bench-side only (outside the IP): a
unit square times the supply.

VREF: {vref} behind 5 kohm (the sensor's reference buffer output impedance). Supply: 1 ohm
of source and wiring resistance. The pixel array: 200 pF on the rail (outside the IP).

Load: an nfet_g5v0d10v5 1:1 mirror sinking Iref from the rail; Vsink is an ammeter (0 V)
so the load power is the real sink current times the rail. w = 10, l = 2: long channel
for output resistance; at 100 uA VGS is about 1.1 V.

## 22. build_seg_ctrl (scripts/build_seg_ctrl.sh)

The script builds seg_ctrl: rtl/seg_ctrl.sv -> sky130_fd_sc_hd cells (Yosys) ->
build/seg_ctrl.spice. It runs from the project's root (the Makefile's rule for
build/seg_ctrl.spice does). It writes build/seg_ctrl.json (the mapped netlist),
build/seg_ctrl.v (for reading) and build/seg_ctrl.stat.txt (cell count and area), then
calls scripts/seg_ctrl_spice.py.

Yosys reads the cell library as black boxes (so 'check' knows their pins), reads the
SystemVerilog, marks every flip-flop keep (en[3] and en[2] hold equal values but must
stay two flops), synthesises flat, maps flops (dfflibmap) then logic (abc) to the kit,
turns constants into real tie cells (conb_1), and refuses any undriven or multiply driven
net.

## 23. run_sim (scripts/run_sim.sh)

The main job: the whole IP at typical. The script runs the regulate bench through signoff
(figures at 100 uA and 10 uA), and prints the segment count against the rail
(scripts/segcount.py) from the trace that each of those runs wrote. Plots go to build/sim/ (doc/plots holds committed copies made by
`make plots`).

## 24. signoff_all (scripts/signoff_all.sh)

The script runs `signoff run` whole on each configuration in signoff/ and prints the
pending list. It exits non-zero unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. Only
SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending.

## 25. CI script (.ci/run)

CI installs what the project uses, then runs the README's test command (make test). It
runs with an empty HOME and fails unless every sign-off verdict is PASS or OPEN.

## 26. Makefile (Makefile)

Targets: `make` builds what the simulations use (seg_ctrl synthesised to kit cells);
`make sim` is the main job, the whole IP at typical, 100 uA (and the segment count at
10 uA); `make test` runs the project's own tests, then signoff run on each configuration
(the README's test command). `make layout` draws the pump core (Magic, from the kit's
device generators) and its picture. `make box` runs the crossings beyond CI: each block's
shortest bench at four crossings (build/box/box.md). `make f6` runs the review's F6
sweep: regulate at 90, 100 and 110 uA at ss_cold and ff_hot (build/f6/).

## 27. seg_ctrl (rtl/seg_ctrl.sv)

At each CK2 rising edge (a pulse at every CLK edge, 25 ns apart) the three comparator
outputs are registered and decoded by priority: c285 gives 0000, else c280 gives 0001
(EN1), else c275 gives 0011 (EN1 and EN2), else 1111. Every input code, inconsistent ones
such as c285 = 1 with c275 = 0 included, falls into one of these four rows because the
decode is a priority chain.

warm (active high) resets everything asynchronously: hold = 1 and en = 0000 while
warm = 1. After warm falls, hold stays 1 through the first clk rising edge and falls at
the second, and en is held at 0000 until the edge at which hold falls.

The decode sits before the registers, so en and hold come straight from flip-flops and
are glitch-free. en[3] and en[2] carry the same value but stay two flip-flops (the build
marks the flops keep), so each output pin has its own flop and no output is a copy of
another net.

## 28. model_char (benches/model/char.sp)

The deck holds the IP's blocks as ip/codalift.spice wires them, with the loop opened: the
bench sets the enable code, and a source behind 50 ohm holds the rail, with its 200 pF
and the load sink, at each level. Each of the thirteen operating points lasts 150 ns from
a CLK rising edge: one period to settle, then two periods (four phases) measured. The last
three points step VDD by 0.1 V (down at ff_hot, where VDD is already 1.98 V) for the
charge's supply slope. seg_ctrl runs on the comparators' decisions with its outputs on
their wire loads only, so its supply current is counted while the pump takes the bench's
code. The static draw of the other blocks is averaged over all the points.

## 29. model_bench (scripts/model_bench.sh)

The command assembles three decks from the corner's header and netlist: the
characterisation deck, benches/thresholds.sp without mismatch, and benches/regulate.sp at
100 uA (the transistor reference), cut to end at 2.5 us with its window 1.5..2.5 us. The
last runs beside the other two, and stray_flips reads its trace. model_params.py
turns the first two runs' figures into the model's parameter list, the model runs in
Icarus with the load that the sink draws at 2.80 V in the characterisation run and the
same window (+window_end), and the
bench prints the model's figures (prefixed model_), the transistors' mean rail and
rail_err_mv.

## 30. stray_flips (scripts/stray_flips.py)

Reads a whole-IP run's trace.txt and the seg_ctrl netlist that the run simulated, and
counts each state change at the Q of every kit flop that is not the flop's first change
after a CK2 rising edge, within its clock-to-output bound and to the level D had at that
edge; WARM's reset and a supply under 1.0 V are exempt. The bound is the plan's CK2 to
EN, 1.5 ns, at every process. Prints stray_flips, one line a stray change, and
ck2_to_q_ns, the slowest clocked change.

## 31. en_timing (scripts/en_timing.py)

Reads the same trace and finds each state change of EN1..EN4 and HOLD (timed at VDD/2)
and the first opening of a pump window after it (CKA or CKB rising through VDD/2).
Prints en_lead_ns, the least time between the two, the change that set it, and
en_changes; a trace with no such change fails.

## 32. en_load (benches/en_load.sp)

The extracted pump core and the bias block, the rail held at 2.8 V and both windows
closed; EN1..EN4 rise one at a time and HOLD falls, each with 100 ps edges from a source
through an ammeter. The charge each draws over the swing, divided by VDD, is printed as
c_en1_ff .. c_hold_ff.

## 33. cpu_table (scripts/cpu_table.py)

Sums ngspice's analysis time by bench over the runs of a sign-off run
(build/signoff/codalift by default) and prints the Markdown table of the README's
section 3.

