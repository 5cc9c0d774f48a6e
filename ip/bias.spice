* bias: Codalift segment bias.
* Ports: VDD VSS VREF IBP
* VREF  1.2 V reference; it feeds one gate here (no DC current is drawn from it)
* IBP   gate voltage of a diode-wired pfet_01v8 (W 4, L 1) at VDD: the pump core's
*       driver segments mirror it (pfet_01v8, L 1, W 125: ratio 31.25, about 145 uA)
*
* How the current is set. VREF sits at the gate of a native nfet_05v0_nvt (XNAT) whose
* source drives a res_high_po (XRS) to VSS: I1 = (VREF - VGS_nat) / R. The native is long
* and narrow (W 1, L 8) so it runs in strong inversion above its zero-temperature point:
* its VGS is high (about 1.0 V) and rises a little when hot or fast, so the resistor
* voltage (about 0.2 V) falls by about 10 % from ss_cold to ff_hot. That cancels part of
* res_high_po's own spread (325 ohm/sq +14/-15 % over the res corners, +0.05 %/K), which
* would otherwise give the segments 1.26:1 from ss_cold to ff_hot. The pump windows are
* also 16 % longer at ff_hot than at ss_cold, and the charge budget of a segment allows
* only about 1.47:1 in all (Codalift architecture, "Budgets"; the design review, F6).
*
* Headroom. At VDD = 1.62 V and -20 C the pfet_01v8 diode needs about 1.25 V of VGS, which
* leaves too little for the native and the resistor below it. So the first PMOS (XP1) is
* not diode-wired: an nfet_01v8 follower (XF) copies its drain D1 down by one VGS to its
* gate PG, which holds XP1 at about 0.35..0.55 V of VDS (saturated) and leaves D1 at
* 1.07..1.69 V for the native. XCD (0.29 pF MIM, D1 to VDD) makes D1 the dominant pole of
* that two-node loop (the PG node carries only two small gates).
* XP2 copies the current at half scale into an NMOS mirror (XN1, XN2; L 2 for output
* resistance), which pulls it at 1.75x from the plain diode XP3, whose gate is IBP. A plain
* diode keeps IBP a single-pole node; the segments' own gates (about 8.5 pF) decouple it.
*
* Nothing is self-biased: every current comes from VREF and a resistor, or from VDD
* through a resistor (the follower's load XRF).
* Figures (ngspice operating point of this file with a segment leg, pfet_01v8 W 125 / L 1,
* at the VDS it sees while pumping; a test deck outside the repository): leg current
* 138 uA at ss_cold (VDS 0.35 V), 148 uA at tt (0.75 V), 156 uA at ff_hot (1.05 V): 1.13:1;
* resistor voltage 0.227, 0.216, 0.202 V; bias's own current 13.3, 15.2, 16.4 uA.
* The charge a phase that this gives is measured by benches/pump_phase.sp.
* Junction areas: 1.8 V devices ad = as = 0.29 W, pd = ps = 2 (W + 0.29); 5 V and native
* devices ad = as = 0.6 W, pd = ps = 2 (W + 0.6) (estimates until layout).

.subckt bias VDD VSS VREF IBP

* --- current set by VREF over a resistor ---
* XNAT: W 1 / L 8, strong inversion at about 6 uA: VGS near 1.0 V, falling source voltage
* with temperature (see above). Body on VSS (p-substrate).
XNAT d1 VREF s1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.6 as=0.6 pd=3.2 ps=3.2
* XRS: 40 um of 0.35 um high-po, about 37 kohm: about 0.22 V / 37 kohm = 5.8 uA at tt
XRS s1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40

* --- low-VDS master PMOS and its follower ---
* XP1: W 4 / L 1, the same L as the segments' current sources (mirror matching, low CLM)
XP1 d1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XF: follower from D1 to PG; W 4 / L 1 keeps its VGS (0.7..0.8 V) about 0.4 V under XP1's
XF VDD d1 pg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XRF: follower load, 600 um of 0.35 um high-po (about 560 kohm): 0.6..1.7 uA
XRF pg VSS VSS sky130_fd_pr__res_high_po_0p35 l=600
* XCD: 12 x 12 um MIM (about 0.29 pF), dominant pole of the XP1/XF loop (top plate on D1)
XCD d1 VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* --- copy to the plain diode that makes IBP ---
* XP2: half of XP1 (W 2 / L 1)
XP2 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XN1, XN2: NMOS mirror 1 : 1.75, L 2 (output resistance; XN2 sits at 0.35..0.9 V of VDS)
XN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 IBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
* XP3: the diode whose gate is IBP; W 4 / L 1, 1/31.25 of a segment's current source
XP3 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- estimated wire loads (estimates until layout) ---
* IBP runs to eight segment current sources across the core: about 0.3 mm of met2
CWIBP IBP VSS 60f
.ends bias
