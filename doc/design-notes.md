# Design notes: failures met on the way, with cause and fix

Each entry names the bench and corner that showed it.

## clkgen

- **Window gap from transistor delays spread 5:1.** A first delay line of eight
  long-channel inverters gave a CKA/CKB gap of 4.7 ns at ss_cold and 0.87 ns at
  ff_hot (`clk_timing`), so the gap could not be >= 2.5 ns at ff_hot without eating
  the ss_cold window. Cause: inverter delay follows mobility, threshold and VDD
  together. Fix: the gap now comes from a res_high_po x MIM RC (one inverter
  charging 56 kohm into 64 fF): 3.3 ns at ff_hot, 4.4 ns at tt, 6.8 ns at ss_cold.
- **A node named like a port.** The inverted clock was called `ckb`; SPICE names are
  case-insensitive, so it was the port CKB, and CKB rose at the wrong edge
  (`clk_timing`, tt). Fix: internal nodes renamed (`ck_inv`, `ckbw_n`).
- **CKA had the wrong polarity.** NAND followed by two inverters is a NAND; CKA was
  high outside its window (`clk_timing`, tt). Fix: one inverter after the NAND.
- **Clock chatter set all four segments for one phase.** In `regulate` at tt, 100 uA,
  the rail hunted 2.79..2.815 V as planned but every microsecond or so jumped about
  50 mV: for one window all four segments drove while the rail sat near 2.81 V, and
  the ripple was 90..104 mV. Cause: the RC delay's slow edge (about 1 V/ns) went into a
  plain inverter; the supply moved as the other side's window opened at that moment,
  the inverter chattered, and a second CK2 pulse registered the comparators while they
  were being strobed (all three read 0: code 1111). The segment-count table of the
  trace (scripts/segcount.py) showed every decision in the right bracket, which pointed
  at the clock rather than the comparators. Fix: a Schmitt trigger after the RC (about
  +-0.25 V of hysteresis), the RC shortened from 56 to 35 kohm to keep the gap.
- **Trapezoidal ringing flipped the segment flops.** After the clock fix, `regulate` at
  tt, 10 uA still showed one phase with all four segments while every comparator read
  "above" (rail to 2.92 V, ripple 83 mV). A run that saved seg_ctrl's inner nets showed
  the EN flops' D inputs at 0 and their reset inactive, yet Q rose at CK2's falling
  edge, which rang (-0.09..+0.07 V) under the trapezoidal rule. Cause: numerical
  ringing of the integration method on the kit flop's inner nodes, not the circuit.
  Fix: the whole-IP decks integrate with gear (`.options method=gear`); the same run
  then gave 2.861 V and 21 mV. Cost: about 2x the CPU time of those decks.
- **The same deck, two trajectories.** The main job's waveform run first gave other
  figures than the sign-off run of the same deck. Cause: signoff's ngspice settings
  (compatibility mode hsa) were missing in the copy. Fix: scripts/run_sim.sh copies
  signoff's .spiceinit beside the deck.

- **Idle current 2.5 times the budget.** `pump_phase` at tt read 25.7 uA (idd_clk_ua).
  A split by instance showed the Schmitt trigger's crowbar current on the slow RC edge
  (3.4 uA), the 64 fF MIM of the RC charged every cycle (2.6 uA), dummy loads and
  oversized gates. Fix: long-channel Schmitt trigger, a 16 fF MIM with R tripled, the
  dummy loads removed (CKA and CKB carry equal pump-core loads), smaller gates: 18.9 uA
  in `pump_phase`, of which the output loads take about 12 (CKS alone 8.3 uA at the
  bench's 90 fF); 13.1 uA in the whole IP at tt, 100 uA, with the real StrongARMs on
  CKS. The 10 uA budget is not reached: the loads alone take most of it.

## pump_core and bias

- **Bias headroom.** At VDD 1.62 V and -20 C a pfet_01v8 diode needs about 1.25 V,
  leaving no room for the native device and resistor below it. Fix: the first PMOS is
  held at a low drain voltage by an nfet_01v8 follower (0.29 pF MIM for stability),
  copied through an NMOS mirror into the plain pfet_01v8 diode that gives IBP.
- **Bias current 15.3 uA at tt** against the plan's idle budget. Fix: the copy leg is
  two W 2 / L 1 devices in series and the IBP diode two W 4 / L 1 in series (segment
  ratio 62.5): 9.7 / 10.5 / 11.4 uA at ss_cold / tt / ff_hot, leg current 139 / 148 /
  156 uA (spread 1.123, was 1.127). Cost: IBP settles within 1 % in 586 ns after a
  segment switches on (263 ns before), and the charge a phase reads about 3 % higher in
  `pump_phase`. Narrower single devices were tried first and pushed the spread to 1.37.
- **Bias loop stability unshown.** XP1 and its follower XF form the only loop of more
  than one node (D1, XF, PG, XP1); XCD on D1 is its dominant pole. `bias_loop` breaks it
  at XF's gate by Tian's method (two AC runs); the method gave 60.68 degrees on a known
  two-pole loop whose analytic margin is 60.68, and breaking at XP1's gate instead gave
  the same margin within 0.005 degrees. Doubling XRF to save 0.5 uA took ss_cold to
  57.5 degrees, so XRF stays at 600 um.
- **Segment current spread.** Resistor corners alone gave 1.26:1 and the windows
  1.16:1. Fix: a long, narrow native (W 1 / L 8) whose drop moves the resistor's
  voltage 11 % from ss_cold to ff_hot; driver current 138 / 148 / 156 uA (ss_cold / tt
  / ff_hot), gross charge a driver 1.32:1 (`pump_phase`).
- **One driver netted 0.47 pC at tt.** VH drew 0.91 pC a phase from the rail, mostly
  shifter crossover and MP's gate. Fix: natives pre-lift rising nodes from VDD, MP's
  gate pull-down is driven from a VDD-level signal, one more VH inverter; VH draw
  0.43 pC.
- **MP-off detector node at -0.8 and +4.5 V** (gate coupling of its long-channel
  pull-down; overstress). Fix: a small series switch with a static long device; the
  node stays within -0.15..1.6 V.
- **MP turned off before the drivers stopped**, stranding about 80 fC. Fix: the
  shifter is driven two gates later.
- **Pull-down charge in a driven window 2.2 %** (gate-drain coupling). Fix: pull-down
  W 20 -> 14 um; 1.05 % at tt.
- **VH lagged RAIL by 108 mV at their crossing** (selector comparator about 17 ns).
  Fix: twice the bias, W 4 devices, about 10 % hysteresis: -56 / -63 / -49 mV worst
  (`pump_release`).
- **MN's boost started 0.1..0.16 ns before B was low** (tt, ff_hot). Fix: two L 1
  inverters delay it; margin >= 0.41 ns.

## Power at 100 uA

The efficiency row (at least 45 % at tt, 100 uA) is missed. `pump_phase` prints a loss
table at code 1000, the 100 uA operating point, with the rail held at 2.80 V: each figure
is a charge a side-A phase (pC) or a block's current (uA). The first column is the
schematic with its estimated plate and wire loads, MP W 20
(`signoff sim ... pump_phase --corner tt` on a scratch copy); the second is the drawn
core's extraction (`signoff sim signoff/codalift.toml pump_phase --corner tt`).

| Figure | Schematic, estimated loads | Extracted core |
|---|---|---|
| segment charge into B (loss_seg_pc) | 3.23 | 3.32 |
| MP's net charge into RAIL (loss_mp_pc) | 1.99 | 2.53 |
| lift: segment charge that never reaches RAIL (loss_lift_pc) | 1.24 | 0.79 |
| back-flow through MP at the opening (loss_rev_pc) | 0.83 | 0.53 |
| VH's draw from RAIL (loss_vh_pc) | 0.26 | 0.74 |
| MN boost driver (loss_boost_pc) | 0.24 | 0.52 |
| the rest of the core: chains, shifters, detector (loss_rest_pc) | 0.67 | 1.62 |
| pump core's draw from VDD a phase (loss_core_pc) | 6.13 | 7.99 |
| net charge a phase into RAIL at 1000 (q1_pc) | 1.69 | 1.71 |
| clkgen (idd1_clk_ua) | 18.9 | 26.6 |
| bias (idd1_bias_ua) | 10.5 | 10.5 |

In the whole IP at tt, 100 uA (`regulate`, a scratch copy with an ammeter on each
block's supply, schematic with estimated loads, MP W 20), the pump core drew 309 uA of
352, clkgen 13.1, the StrongARMs 11.1, bias 10.4, warmup 5.5 and seg_ctrl 2.6. Every
phase pumps at 100 uA (one or two segments), so the fixed loss of a phase (lift, VH,
boost and the chains, about 2.5 pC from VDD) costs about 100 uA.

Attempts, each `signoff sim ... regulate --corner tt --at iload=100u`:

1. **The bench charged its load setting to the IP.** The load mirror's reference came
   from the bench supply. Fix: its own source. 40.9 % (IDD 383.8 uA), schematic with
   estimated loads.
2. **Idle currents and VH's draw.** clkgen 25.7 to 18.9 uA and bias 15.3 to 10.5 uA
   (above): 42.2 % (IDD 371.6 uA). MP W 40 to 20 (its drivers unchanged): VH's draw fell
   from 0.43 to 0.26 pC a phase and the net charge at 1000 rose by 0.17 pC, 44.3 %
   (IDD 354.8 uA). Halving MP's drivers too broke the drawn straps of the shifter row
   (LVS), so they stay.
3. **The drawn core.** The extracted bottom plate is 0.43 pF to VSS against the 0.9 pF
   estimate, and the lift fell from 1.24 to 0.79 pC. The wiring on the switching nets
   rose more than that: the boost node GN carries 0.21 pF and its driver's node 0.16 pF
   (the boost MIMs sit above the shared rows, far from MN), the window chain's and MP
   gate's nets 40 to 80 fF each (drv 79 fF, drvb 63 fF, MP's gate 52 fF), and the pump
   core's draw rose from 6.13 to 7.99 pC a phase. VH's draw from RAIL rose from 0.26 to
   0.74 pC a phase; the nets behind that rise are not traced yet.
   First extracted core (MP W 40): 35.2 % (IDD 445.5 uA); with MP W 20, 35.7 % (IDD
   440.1 uA).

Three attempts are recorded and the row stays pending with its best extracted figure.
What is left: the boost MIMs beside MN, and shorter straps on the window chain and the
shifter (the core's wiring, not its devices, now sets the loss).

**The pass switch opening early (R2) costs no charge.** A scratch copy delayed MP's
turn-on by an RC and a threshold (bench-side only, never in the product) and ran
`pump_phase` at tt, code 1000: with a 1 ns delay the back-flow was 0.66 pC a phase and the
net charge 1.465 pC; with 8 ns, 0.02 pC and 1.470 pC; the lift stayed 1.237 pC. With
current-limited segments the charge that lifts B and T is the same whether the rail or
the segments pay it first, so the repair was not built then. It was built later (section
"MP opens once T reaches RAIL (R2)"), and the net charge a phase indeed did not change.

**Precharge short of VDD on the extracted core.** T is 27.3 / 59.9 / 19.3 mV under VDD
at the window's opening at tt / ss_cold / ff_hot (t_precharge_mv in the sign-off run;
rule 30 mV, 7.7 mV at tt on the schematic). The first reading blamed GN's 0.21 pF of
wiring; the review of the drawn core traced it to the MP-off detector instead (D4): the
fix is in section "Precharge at ss_cold (design review D4)".

## MP's gate from VDD (design review D1)

**VH crowbarred to VSS at every opening, and the circuit notes said it did not.** On the
drawn core at 05c80d8 (`pump_phase`, tt, code 1000, an ammeter on XLBP and XLBN in a
scratch copy of the extracted netlist) XLBN's gate d2 rose through 1.2..1.8 V while
XLBP's gate lxn was still at 0.05..1.5 V: from 0.88 to 1.40 ns after CKA both carried
more than 100 uA, XLBP 566 uA at 1.08 ns, and 0.22 pC of VH's 0.74 pC a phase went
straight to VSS. Cause: lxn follows d2 through XLN1 (lx, slowed by the cross-coupled
load) and XLI, two stages after XLBN's gate, not before it. Fix: the shifter and the driver are gone. MP's gate takes its
swing from VDD through a coupling MIM (2 x 22 x 22 um, 1.95 pF) driven by a VDD inverter
(XG9, W 3 / 6, seven gates after drv); a pfet in each side (XRG, W 2 / L 0.5) whose
gate is the other side's MP gate restores the gate to VH, so the two gates are a
cross-coupled pair; MP is W 60 (its VSG on is about 0.87 VDD, not RAIL). The row
review_d1_vh_draw holds VH's draw at tt (at most 0.15 pC a phase).

Attempts, each `signoff sim signoff/codalift.toml pump_phase pump_release` at the three
corners on the extracted core (charges in pC a phase; "gate over VH" is MP_A's gate's
highest excursion above VH, mpg_over_mv):

1. The coupling drive, cpd seven gates after drv (XG9 W 2 / 4), the cross-coupled pair
   alone. VH's draw 0.053 pC at tt, net charge at 1000 up from 1.71 to 2.33 pC. At the
   release (ss_cold) MP's gate sat 1.0 V above VH through the hold: the operating
   point at 0 s puts it at VH (RAIL's 1.1 V) with cpd low, and when the inverter chain
   wakes at VDD of about 0.95 V, cpd's rise lifts the floating gate by 0.87 VDD, and
   neither restore device conducts while both gates are high.
2. A hold device XRH (W 0.42 / L 1, gate d4) to VH outside the window, and cpd five
   gates after drv (so that its fall would cancel the kick of T's lift at the opening,
   which reaches 0.1 V above VH at 1111). The release excursion fell to 0.50 V; the
   earlier turn-on raised the back-flow (qrev 0.41 pC at tt) and cut B's headroom at
   ss_cold from 211 to 127 mV, and the pumping excursion stayed at 0.08..0.11 V.
3. cpd back at seven gates, XG9 W 3 / 6, XRH W 1 / L 0.5 on d6. 0.19 V over VH at the
   release: with VH held at the rail's 1.1 V by the selector (D3) the hold device has
   only VSG 1.3 V at ss_cold and needs microseconds.
4. XRH W 4 / L 0.5. At most 0.09 V over VH at the release, 0.12 V while pumping (a few
   ns at the closing and at 1111's opening); VH's draw unchanged, since XRH's leak in
   the window (VSG = VH - VDD) is 2 to 5 uA. With the selector's D3 fix emulated in a
   scratch deck (VH switched onto VDD while HOLD is high) attempt 3's hold device
   already kept the release at 0.03 V over VH, and the VDD ramp's kick at 0.69 us,
   0.51 V there, before the release.

| Attempt | Corner | loss_vh | loss_rest | loss_core | q1 | q2 | q4 | qrev | mpoff_pd (ns) | vh_err (mV) | gate over VH (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 (05c80d8) | tt | 0.737 | 1.64 | 8.01 | 1.71 | 5.06 | 11.73 | 0.34 | 6.2 | -63.3 | - |
| 0 (05c80d8) | ss_cold | 0.735 | 1.51 | 6.50 | 1.06 | 3.65 | 6.59 | 0.48 | 10.0 | -50.2 | - |
| 0 (05c80d8) | ff_hot | 0.737 | 2.13 | 9.59 | 2.20 | 5.94 | 13.46 | 0.20 | 4.8 | -77.3 | - |
| 1 | tt | 0.053 | 1.68 | 8.02 | 2.33 | 5.71 | 12.53 | 0.33 | 5.9 | -5.7 | 104 |
| 1 | ss_cold | 0.049 | 1.54 | 6.50 | 1.68 | 4.28 | 7.35 | 0.34 | 9.3 | -3.2 | 91 |
| 1 | ff_hot | 0.057 | 2.12 | 9.57 | 2.82 | 6.60 | 14.25 | 0.26 | 4.7 | -8.9 | 116 |
| 2 | tt | 0.051 | 1.69 | 8.01 | 2.31 | 5.68 | 12.48 | 0.41 | 6.0 | -5.4 | 98 |
| 2 | ss_cold | 0.046 | 1.56 | 6.48 | 1.65 | 4.23 | 7.36 | 0.43 | 9.5 | -3.1 | 83 |
| 2 | ff_hot | 0.055 | 2.13 | 9.56 | 2.81 | 6.57 | 14.20 | 0.31 | 4.8 | -8.6 | 109 |
| 3 | tt | 0.053 | 1.78 | 8.11 | 2.33 | 5.71 | 12.53 | 0.34 | 6.1 | -6.7 | 105 |
| 3 | ss_cold | 0.048 | 1.64 | 6.59 | 1.68 | 4.27 | 7.29 | 0.35 | 9.6 | -4.9 | 90 |
| 3 | ff_hot | 0.057 | 2.22 | 9.67 | 2.82 | 6.59 | 14.25 | 0.26 | 4.9 | -9.7 | 114 |
| 4 (final) | tt | 0.053 | 1.82 | 8.16 | 2.33 | 5.71 | 12.52 | 0.34 | 6.1 | -19.0 | 112 |
| 4 (final) | ss_cold | 0.048 | 1.71 | 6.66 | 1.68 | 4.26 | 7.28 | 0.34 | 9.7 | -19.8 | 96 |
| 4 (final) | ff_hot | 0.057 | 2.27 | 9.71 | 2.82 | 6.59 | 14.25 | 0.26 | 4.9 | -19.0 | 122 |

| Attempt | pump_release ss_cold: vh_err (mV) | q4_rel (pC) | gate over VH (mV) | gate lowest (mV) | tt: vh_err | q4_rel | gate over VH |
|---|---|---|---|---|---|---|---|
| 0 (05c80d8) | -400.7 | 1.55 | - | - | -102.4 | 3.51 | - |
| 1 | -390.3 | 1.51 | 1009 | 151 | -100.5 | 3.59 | 686 |
| 2 | -387.7 | 1.47 | 500 | 120 | -100.8 | 3.53 | 101 |
| 3 | -389.3 | 1.48 | 193 | 110 | -100.7 | 3.54 | 81 |
| 4 (final) | -390.4 | 1.49 | 90 | 111 | -100.6 | 3.54 | 85 |

The core's draw from VDD a phase is unchanged (8.0 to 8.2 pC at tt): the rest of the
core (chains, detector, the MIM's bottom plate and the gate's swing) rose from 1.64 to
1.82 pC, while MP's charge into the rail rose by 0.6 pC a phase, since VH no longer takes
0.74 pC of it. The pumping excursion above VH (0.12 V at most, for a few ns) is T's
lift coupling through MP's gate capacitance (about 100 fF) into the gate node while XG9
holds cpd through its on-resistance; a p+ drain on VH's n-well passes under a pA at
0.12 V. At the closing XRH turns on one gate before cpd rises and lends the gate some
charge that it returns to VH a few ns later: VH dips 19 mV (vh_err_mv, attempt 4),
with no change in VH's draw. The break-before-make repair of the old driver was not
needed.

The sequence on the extracted core (attempt 4, tt, codes 1000 and 1111, times after CKA's
edge at VDD/2): the pull-down is released at 0.72 ns, the segments' switches close at
1.15 ns, cpd is half-way at 1.65 ns and MP conducts (T - gate > 1 V) at 1.74..1.98 ns; at
the closing the switches open at 1.26 ns, MP is off (gate at RAIL - 0.3 V) at 1.81 ns
and the pull-down's gate reaches 0.3 V at 7.95 ns. The whole IP with this core
(`signoff sim signoff/codalift.toml regulate --corner tt --at iload=100u`): 38.9 %
(IDD 405.4 uA, 34.9 % and 449 uA before), rail 2.794..2.831 V, ripple 36.9 mV, 1.08
segments a phase on average, stray_flips 0, least enable lead 3.63 ns. The drawn core
(`signoff run signoff/pump_core.toml`): LVS match, DRC clean, 116,270 um2, core_charge
3.57 pC at ss_cold (2.95 before), the planted layout fault caught: SIGNOFF PASS.

## Precharge at ss_cold (design review D4)

**The pull-down fired 10 ns after MP turned off at ss_cold.** T was 59.9 mV under VDD at
the window's opening at ss_cold on the extracted core (rule 30 mV). Cause (design review
of the drawn core, D4): the MP-off detector's XMQ2 (W 0.42 / L 8) discharges dd with a
few uA, so the pull-down fired 10.0 ns after MP's gate reached RAIL - 0.3 V
(mpoff_pd_ns), B fell late, the boost of MN started late, and the precharge window was
short. Fix: XMQ2 shortened. Each attempt is `signoff sim signoff/codalift.toml
pump_phase --corner ss_cold` and `--corner ff_hot` on the extracted core; the first four
on the core of 05c80d8 (old MP driver), the last two on this issue's core:

| XMQ2 | Other change | T under VDD, ss_cold (mV) | MP off to pull-down, ff_hot (ns) |
|---|---|---|---|
| L 8 (before) | - | 59.9 | 4.8 |
| L 1 | - | 30.3 | 1.389 |
| L 0.5 | - | 27.7 | 0.833 |
| L 1 | XI2, XI3 at L 0.8 | 26.7 | 0.898 |
| L 0.75 (kept) | - | 29.3 | 1.061 |
| L 0.75 | MP gate coupled from VDD (D1), VH held through HOLD (D3) | 26.0 | 1.69 |
| L 0.75 | and MP opened once T reaches RAIL (R2), final | 27.4 | 1.60 |

L 0.5 met the precharge but broke the 1 ns between MP off and the pull-down at ff_hot
(F1); L 0.75 is the shortest that keeps both. With the coupled gate drive MP turns off
earlier after the closing, which gave the extra margin at ff_hot. Final core at tt /
ss_cold / ff_hot: T 14.6 / 27.4 / 10.8 mV under VDD, the pull-down 2.44 / 4.81 / 1.60 ns
after MP off (review_f2_precharge, review_f1_pulldown_delay).

## VH through the warm-up hold (design review D3)

**VH stayed at the rail while VDD passed it during the hold.** In pump_release at ss_cold
VH fell 401 mV under the higher supply (review_vh_release, rule -100 mV; -102 at tt,
-89 at ff_hot): during the hold, with the rail at 1.1 V and VDD ramping to 1.5 V, the
selector kept its RAIL switch on. Fix: XHS (nfet
g5v0d10v5, W 0.42 / L 2, gate HOLD) pulls the comparator's node cmp low while HOLD is
high, so VH is on VDD through the hold and the comparator takes over at the release.
With it the comparator's reference leg runs at 2.2 uA at tt (XR0 L 300, about
300 kohm; 2.0 uA at ss_cold, a DC operating point), XN2 is W 1.5 (three quarters of
XN1) and the hysteresis device XN3 is L 6; cmp stays inside one row (13.9 fF of
extracted wiring). XHS must yield when the rail is above
VDD while HOLD is high (a warm-up after a VDD dip with the rail charged): a DC sweep of
the selector alone (HOLD high, VDD 1.4 V) moves VH onto RAIL once RAIL leads VDD by 0.125
/ 0.115 / 0.145 V at tt / ss_cold / ff_hot, with VH at most 0.14 V under RAIL before.

| Core | vh_err_mv tt | ss_cold | ff_hot | q4_rel_pc tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| before (D1 and D4 core) | -100.6 | -390.4 | -87.9 | 3.54 | 1.49 | - |
| XHS on HOLD (D3) | -55.2 | -67.3 | -41.5 | 3.53 | 1.48 | 6.89 |
| and R2's dynamic B sense, final | -69.8 | -67.0 | -48.5 | 3.53 | 1.47 | 6.89 |

(`signoff sim signoff/codalift.toml pump_release` on the extracted core, the first line
from section "MP's gate from VDD" and, at ff_hot, the sign-off run of that core; vh_err_mv
is VH against the higher of RAIL and VDD, lowest from 1.0 to 3.0 us.)

**Four segments net only 1.5 pC a phase into the 1.1 V rail at the release, traced.** A
scratch copy of the extracted release deck at tt and ss_cold, with an ammeter on
segment 1's switch, on the native diode VDD to T and on MP: the segments' common gate
IBP starts near VDD as VDD ramps, and the bias's output mirror (XN2) sinks a DC current
of a few uA from the gates of the eight W 125 segment sources, so IBP falls about
1 mV/ns: its mean is 0.88 V
at 1.3..1.4 us, 0.45 V over the measured window 1.8..2.3 us and 0.32 V only at 2.9 us
at tt (DC operating point of the bias at VDD 1.5 V: 0.316 V at tt, 0.237 V at ss_cold).
In the window a segment carries 26..43 uA at tt and 8..17 uA at ss_cold, against 137 and
142 uA for one segment source on the DC IBP at VDD 1.5 V (a DC check of bias and one
source at VSD 0.6 V). The
charge a phase rises with IBP's settling: per 100 ns, 10.4 pC at tt and 9.0 pC at
ss_cold by 2.9 us, the figure the schematic gave. The shortfall is the bias's settling
after the VDD ramp, not the switches; start-up's settling at ss_cold is held by its own
row in the sign-off run (README). The segment bias is redesigned as a
current into a mirror diode in each side's column (design review D5), which carries the
same settling question.

## MP opens once T reaches RAIL (R2)

**0.33 pC a phase flowed back from RAIL at the opening.** MP's gate fell seven gates
after drv, about 1.7 ns after CKA, while at code 1100 the segments need several ns to lift
T from VDD to RAIL: back-flow 0.33 / 0.32 / 0.25 pC a phase at tt / ss_cold / ff_hot
(review_r2_reverse, rule 0.1 pC; pump_phase on the extracted core with D1 and D3). Each
attempt is a scratch copy of the extracted tt deck (side A changed), then the built core:

1. A bench-side delay of MP's turn-on by an RC and a threshold (section "Power at
   100 uA"): 0.02 pC at 8 ns, net charge unchanged; not a circuit.
2. cpd four inverters (L 1) later, about 2 to 3 ns: back-flow 0.041 pC, net charge at
   1000 2.30 pC (2.31 before), but MP turned off later too and the pull-down fired only
   0.62 ns after it (F1, rule 1 ns); VH's dip 48 mV, the gate 0.30 V over VH. Dropped.
3. cpd = not (d6 . bhl), bhl a latch set once B has risen about 1 V (an inverter with a
   strong pull-up and an L 1 pull-down) and reset while d6 is low: back-flow 0.040 pC,
   net charge 2.31 / 5.69 / 12.52 pC at 1000 / 1100 / 1111 (unchanged), the closing
   untouched. Built, it starved the release: at VDD 1.5 V and ss_cold, with the
   segments weak (D3 above), B rose 1 V only late in the window and q4_rel_pc fell from
   1.48 to 1.10 pC (MP's gate fell 67 ns after CKA's edge instead of 3.6 ns).
4. Attempt 3 with RLOW, the VH selector's "RAIL under VDD" (cmpb), as a second input of
   the B sense (a NOR): with the rail below VDD, T is above it from the start and MP
   opens at once. Back-flow 0.027 / 0.037 / 0.017 pC a phase at tt / ss_cold / ff_hot,
   q1 / q2 / q4 2.31 / 5.69 / 12.36 pC at tt, q4_rel_pc back to 1.48 at ss_cold. But the
   NOR is ratioed (while B rises past its trip, its pfets and its L 1 pull-down conduct
   together; a read of the circuit, the draw was not split by device): the core drew
   8.53 pC a phase at code 1000, tt, against 8.19 pC without the B sense, and the
   efficiency at tt, 100 uA fell from 39.15 % to 37.6 % (`make efficiency`). Dropped.
5. A dynamic B sense, kept. bsn is precharged high through two series pfets (XBP, gate
   d6; XBQ, gate RLOW; W 0.84) while d6 is low, and pulled down by XBS2 (nfet_g5v0d10v5
   W 0.84 / L 0.5, gate B) once B has risen about 1 V, or by XBS4 (W 0.42, gate RLOW)
   while the rail is under VDD; an inverter (XBI) gives bhl, and cpd = not (d6 . bhl)
   (XG9, a NAND2). No path conducts from VDD to VSS once d6 is high. pump_phase and
   pump_release on the extracted core, tt / ss_cold / ff_hot: back-flow 0.032 / 0.038 /
   0.027 pC a phase (loss_rev_pc 0.038 at tt), q1 2.32 / 1.67 / 2.82 pC, q4_rel_pc
   3.53 / 1.47 / 6.89 pC, MP's opening at the release (shift_on) 2.72 / 3.56 / 2.21 ns
   after CKA. The core draws 8.44 pC a phase at 1000, tt: the B sense costs 0.26 pC a
   phase, and the efficiency at tt, 100 uA is 37.9 % (`JOBS=5 make efficiency`, IDD
   415.8 uA, stray_flips 0), against 39.15 % without it. It is kept because review row
   R2 is met with it; the efficiency row is missed either way (signoff/pending).

The B sense was sized at VDD 1.8 V, where T reaches RAIL once B has risen about 1 V; at
1.62 V T needs 1.18 V and at 1.98 V 0.82 V. The box's pump_phase crossings, which hold
those supplies, are not rerun on this core (README, section 4), so the back-flow there
is not measured.

## Loss table at code 1000, before and after

`pump_phase` at tt, code 1000, rail held at 2.80 V, on the extracted core: before is the
sign-off run of 05c80d8, after the final core of this section's repairs (D1, D3, D4, R2;
`signoff sim signoff/codalift.toml pump_phase --corner tt`). Charges in pC a side-A phase.

| Device group | Before | After |
|---|---|---|
| segment charge into B (loss_seg_pc) | 3.32 | 3.36 |
| MP's net charge into RAIL (loss_mp_pc) | 2.53 | 2.48 |
| lift: segment charge that never reaches RAIL (loss_lift_pc) | 0.79 | 0.88 |
| back-flow through MP at the opening (loss_rev_pc) | 0.53 | 0.038 |
| VH's draw from RAIL (loss_vh_pc) | 0.74 | 0.082 |
| MN boost driver (loss_boost_pc) | 0.52 | 0.58 |
| pull-down (loss_pd_pc) | - | 0.021 |
| the rest: chains, detector, MP gate coupling, B sense (loss_rest_pc) | 1.62 | 2.03 |
| pump core's draw from VDD a phase (loss_core_pc) | 7.99 | 8.44 |
| net charge a phase into RAIL at 1000 (q1_pc) | 1.71 | 2.32 |
| clkgen (idd1_clk_ua) | 26.6 | 27.3 |
| bias (idd1_bias_ua) | 10.5 | 10.5 |

The core's draw a phase rose by 0.45 pC and the net charge by 0.61 pC: VH no longer
takes its 0.74 pC from the rail, the back-flow is gone, and the coupled gate drive and
the B sense cost 0.4 pC more in the rest of the core. The run is build/scratch/pp_C
(`signoff sim signoff/codalift.toml pump_phase --corner tt`, core of this section).

## Pump rate that follows the rail (design review D2)

**Every phase pumped at 100 uA.** The loop needs 2.55 pC net a phase at 40 million
phases a second, and each pumping phase pays its fixed loss (lift, boost, chains) on
top: 37.9 % at tt, 100 uA (IDD 415.8 uA, `make efficiency` on commit 70af37b). Fix:
seg_ctrl pumps every other window above 2.75 V. A flop pump_q toggles at every CK2
edge from warm's release; above 2.75 V a window pumps only when pump_q was 1 at its
edge, so one side pumps once a period, 50 ns apart, and each of its codes comes from
the strobe taken at the CLK edge after its last window closed. Below 2.75 V every
window pumps with four segments, as before. The decode keeps its priority order (C285
first), so an inconsistent code still maps to one of the four codes. The pump core needs
no per-side gating: a window with EN at 0000 holds its plate low (F5), and MN's boost
is timed by the other window, not by the other plate.

**One segment now had to carry half the load.** At 50 ns a pumping phase the rail needs
5.4 pC at 100 uA, so the segment charge grew by about 1.6 (architecture, "Charge a
phase": two segments at least 5.9 pC at ss_cold, one at most 4.9 pC at ff_hot, net of
the lift). Each step below is `seg_charge` (bias, clkgen and the extracted core, rail
held at 2.8 V, nominal) at ss_cold and ff_hot; pC a pumping phase.

| Step | q2 ss_cold | q1 ff_hot | q4 ss_cold |
|---|---|---|---|
| bias diode 1/96 of a segment source (two W 2.6 L 1), switch XSW W 15 | 5.80 | 4.33 | 8.60 |
| switch XSW W 20 (headroom at 1.62 V) | 6.04 | 4.34 | 8.92 |
| bias diode 1/102 (two W 2.45 L 1) | 6.23 | 4.61 | 9.01 |

Four segments give 9.0 pC at ss_cold into 2.8 V, not the plan's 12: with VDD at 1.62 V
a bottom plate can rise only about 0.45 V above RAIL - VDD before the segment sources
leave saturation, 50 pF x 0.2 V or so beyond the lift. No row holds it; start-up and
the load step are held by their own rows, where the rail is lower.

**Overshoot in F4's case.** `make f4` (scripts/f4_case.sh) applies
tests/cases/f4_trip_high.patch to a copy, which moves the divider's 2.85 V tap so that
its comparator trips at 2.869 V (thresholds at tt on the copy: +19.0 mV, the other two
taps within 0.04 mV), and runs regulate at ff_hot, 10 uA: the rail's highest value is
2.8868 V (limit 2.90 V), ripple 22.9 mV, stray_flips 0 (commit 27c48cd, before clkgen's CK2
driver was enlarged, section "seg_ctrl flow"). One segment at ff_hot moves at most 4.64 pC in the mismatch
run, 23 mV on 200 pF, and each pumping phase follows a strobe taken after the last one.

**Efficiency with the new rate, three attempts** (`signoff sim signoff/codalift.toml
regulate --corner tt --at iload=100u`, extracted core, stray_flips 0 in each):

1. **Pump rate and segment charge.** With the first sizing (bias diode 1/96, XSW W 15):
   41.8 % (IDD 375.1 uA, ripple 38.2 mV, 0.64 segments a window on average); with the
   matched bias at its first diode (two W 9.2 L 3): 42.0 % (IDD 373.7 uA). Every period
   still pumps at 100 uA (one or two segments), so the loop runs at 20 million pumping
   phases a second, not 40.
2. **MN's boost only after a pumping window.** The boost fired in every window, also for
   the side that stands idle above 2.75 V (0.58 pC a boost, loss_boost_pc). A NAND latch
   in each side (pmp) is set by drv and reset by a window of its own that does not pump,
   and gates the boost (XBN, now a NAND3). The pump core and bias with nothing pumping
   drew 40.0 uA in `pump_phase` at tt (idd0_ua, first sizing) and draw 15.2 uA with it;
   42.8 % at 100 uA (IDD 366.3 uA, ripple 41.0 mV) and 14.7 % at 10 uA (IDD 109.7 uA,
   against 12.0 % and 133.9 uA before the new rate). Kept; LVS and DRC pass
   (`signoff run signoff/pump_core.toml`), core 119,030 um2.
3. **Half the MP gate coupling MIM.** One 22 x 22 unit in place of two (a scratch copy,
   `pump_phase` at tt): the rest of the core's draw fell from 2.078 to 2.033 pC a
   pumping phase and the net charge at 1000 from 3.965 to 3.961 pC, about 1 uA at
   100 uA. Not kept.

The efficiency row stays pending with the sign-off run's figure (README). What the
pumping phase still pays at tt (`pump_phase`, code 1000, every phase pumping): lift
0.95 pC, boost 0.58 pC, the rest of the core 2.08 pC (chains, the MP gate coupling,
detector and B sense); and outside the core clkgen draws 28.4 uA and the bias 9.6 uA.

**T missed the precharge again at ss_cold with the pump rate of D2.** The sign-off run of
commit b2bb549 gave 32.4 mV at ss_cold (rule 30; tt 21.0, ff_hot 15.5), where commit
70af37b had met it. `signoff sim signoff/codalift.toml pump_phase --corner ss_cold` on
both commits: 27.4 mV with 7.52 pC a phase at code 1111 on 70af37b, 32.4 mV with 8.92 pC
on b2bb549, about 3.6 mV a pC on both: the larger segment charge leaves more to restore
in the same window. The waveforms of that deck (T, GN, B, pdg, pdgd, bst; code 1100,
window at 1635 to 1652 ns) show where the window goes: the pull-down fires at 1635 ns and
B is down within 1 ns, but bst rises only at 1639.5 ns, 3.5 ns later, behind the two
L 1 inverters XBD1 and XBD2 that make pdgd; T then settles with a time constant of about
7.5 ns, in which the pull-down XPD (W 14, about 70 ohm at ss_cold) is in series with MN
(about 80 ohm: B sits 47 to 54 mV above VSS while MN restores T); GN's fall at the
window's end takes another 9 mV off T through MN's gate. Attempts on the extracted core
of b2bb549 (the deck with the devices edited in the netlist, ss_cold):

| Change | T under VDD at ss_cold (mV) |
|---|---|
| none | 32.4 |
| XBD1, XBD2 at L 0.5 | 25.2 |
| XPD W 24, its driver XPD2 5 / 10 | 21.1 |
| both | 15.8 |

The wider pull-down widened the row placer's pull-down row, the core to 120,608 um2
against the 0.12 mm2 goal; XBD1 and XBD2 at L 0.5 alone are kept, and the pull-down stays
W 14. With them and the bias of the next section on the row placer's core, pump_phase
gives 19.2 / 25.5 / 16.2 mV at tt / ss_cold / ff_hot.

## Segment charge under mismatch (design review D5)

**The first mismatch run missed both bounds.** `seg_charge` with 30 fixed-seed samples
(signoff's mismatch) on the bias above, at ss_cold: two segments 5.66 to 6.80 pC, one
segment 2.42 to 3.70 pC (15 samples read; build/scratch/scm_ss). A scratch DC deck (bias
and one W 125 source at VSD 0.5 V, 40 seeds, ss_cold) put the spread in the bias: the
source's current had a sigma of 7.5 %. Sizing the copy path for matching, each device
with the W/L it had, cut it: the master and copy PMOS to W 12 L 3 and two W 6 L 3, the
NMOS mirror to W 6 / 10.5 L 6, and the diode to two W 9.35 L 3 (sigma 2.18 %); with those
alone the copy leg at small size left 4.15 % and the NMOS mirror at small size 4.60 %.
Four natives (two in series, twice, the W/L of the one W 1 L 8, the kit's binned size)
in place of one: 2.00 %. The larger pg node (XP1 and XP2, about 0.6 pF) brought the
bias loop's phase margin to 38.6 degrees at tt; XCD from 0.29 to 0.8 pF gave 58.2 / 52.0
/ 62.6 and to 1.6 pF 70.6 / 64.9 / 74.1 degrees at tt / ss_cold / ff_hot (`bias_loop`);
with the four natives 71.1 / 65.1 / 74.6. The L 3 diode against the L 1 sources moves
the ratio with the corner: the source current at ff_hot over ss_cold is 1.029 with the
four natives against 1.059 with the old bias (the scratch DC deck, nominal), the
direction that the bounds want.

| Bias | Samples | q2 at ss_cold (pC) | q1 at ff_hot (pC) |
|---|---|---|---|
| first, remote two W 2.45 L 1 diode | 15 at ss_cold | 5.66 to 6.80 | |
| matched copy path, diode two W 9.5 L 3 | 21 a corner | 6.15 to 6.47 (sigma 0.081) | 4.41 to 4.94 (sigma 0.115) |
| four natives, diode two W 9.35 L 3 | 30 a corner | 5.99 to 6.37 (sigma 0.076) | 4.25 to 4.64 (sigma 0.098) |

The rows seg_charge_two (at least 5.9 pC) and seg_charge_one (at most 4.9 pC) hold the
bounds at every corner in the sign-off run, 30 samples each; the runs above are
build/scratch/scm2_* and scm3_* (`signoff sim signoff/codalift.toml seg_charge --corner C
--samples 30`).

**The bias crosses the core as a current (D5).** The bias block sinks two currents, IBA
and IBB, from one NMOS mirror (XN2A, XN2B, each a multiple of XN1, L 6), one into each
side's mirror diode XCD: a pfet_01v8 W 2.6 L 1, one unit finger of the legs, which the
floorplan draws as 48 such fingers a leg, interdigitated around the diode (section
"pump_core floorplan"). What the runs showed on the way:

- A scratch DC deck (bias, one diode and one leg a side at VSD 0.5 V, 40 seeds, ss_cold):
  one unit-finger diode a side takes the source current's sigma from 2.0 % (the bias
  block's two W 9.35 L 3 diode shared by all eight legs) to 4.0 %; a two-finger diode
  gives 3.1 %. The diode's own share is about 3.7 %, the bias's 1.6 %.
- The same deck with each leg as one W 124.8 device against 48 fingers of W 2.6 (the
  extracted form, m = 48): at the same diode current the fingers carry 275 against
  220 uA at tt, the narrow fingers' own model bin. The first mirror ratio, sized on the
  W 124.8 form, gave the drawn core 25 % more current than planned.
- The mirror's multiple then set the charge bounds. `signoff sim signoff/codalift.toml
  seg_charge --corner C --samples 30` on the drawn floorplan, extracted:

| XN2A, XN2B | Diode current at tt (uA) | q2 at ss_cold (pC) | q1 at ff_hot (pC) |
|---|---|---|---|
| W 26.5 | 5.9 | 6.80 to 7.18 | 6.04 to 6.66 |
| W 21.2 | 4.7 | 6.23 to 6.66 | 4.76 to 5.32 |
| W 19 | 4.2 | 5.91 to 6.36 | 4.22 to 4.75 |
| W 19.35 (kept) | 4.3 | 5.96 to 6.41 | 4.30 to 4.84 |

Two segments at ss_cold move much less with the current than one segment at ff_hot
(about 0.4 of the current's change against 1.0): at ss_cold B runs out of headroom
under VDD 1.62 V. With one unit finger and W 19.35 both bounds hold with 0.06 pC to spare over the
30 samples (tt: q2 9.09 to 10.06, q1 3.64 to 4.19 pC), where the shared L 3 diode left
0.09 and 0.26 (5.99 and 4.64 pC in the section above). The diodes draw 8.6 uA at tt
against the shared diode's 2.3 uA.

## pump_core layout

- **Everything landed at twice its place.** Magic's `box values` read its input in
  0.01 um units but wrote 0.005 um. Fix: coordinates with a `um` suffix only, and cells
  placed by their origin.
- **Deep n-well spacing** (6.3 um) broken between the gate-precharge devices XMGA and
  XMGB. Fix: a wider gap between deep-n-well devices.
- **The first extraction netted 1.46 pC at 1100** (core_phase, tt): the MP-off detector's
  node dd carried 53 fF of wire against its few-uA discharge, so the pull-down fired
  late. Fix: tracks span only their terminals and share levels, and XMD and XMK sit in
  the detector row; dd fell to 8.7 fF and most inner nets from about 40 to about 10 fF.
- **566 x 290 um at first.** Fix: packed tracks, the boost MIMs above the shared rows, one
  VH reservoir unit under each side: 500.3 x 222.0 um.
- **Halving MP's drivers broke LVS** (the shifter row's nets lxb and lxn came apart): the
  row's straps follow its devices' finger positions. MP alone was halved.
- **The MP gate drive's chain made the window row 63.8 um wide** against the segment
  rows' 58.2 (D1), widening each side. Fix: its last two inverters sit in the pull-down
  row, d5b on an inner spine; the coupling MIMs sit above each side's rows, left of the
  spines, joined by metal5 straps to the MPG, MPGO and CPD spines: 521.9 x 222.0 um.
- **The B-rise latch (R2, attempts 3 and 4) widened each side to 105..112 um** in the
  detector or the pull-down row: 130,310 um2 against the plan's 0.12 mm2. Fix: its own
  row under the detector, which overflowed the core's height, and the segment sources
  drawn as 12 fingers of 10.4 um instead of 10 of 12.5 um, each segment row 2.1 um
  lower. The dynamic B sense of attempt 5 sits in that row (pump_core_rise): 531.4 x
  222.0 um = 117,980 um2 (build/layout/magic.log of `make layout`).

## pump_core floorplan

layout/pump_core.tcl now draws the core without the row placer: lib.tcl keeps its paint,
via, device and terminal helpers and has lost pc::row, pc::column and their track
assignment. Strip origins are one explicit table a column, each net's channel level in
a strip is written out, each net has its own riser, and the metal5 straps are one table
of y positions; the script stops on any overlap of strips, levels or straps. Each side's
segment column holds five rows of W 2.6 L 1 fingers: the four legs' 48 fingers each,
interdigitated, the side's diode in the middle of the middle row, and tied-off dummy
fingers (gate, source and drain on VDD) at both ends of each row. What it is not yet:
within a strip the gates are still lined up left to right by a local proc, the links
between a strip's two channels sit at mid-span, and the risers form a bundle right of the
strips, so the script is about 950 lines, not one screen; the diode sits on its own
island of diffusion while most leg fingers share continuous diffusion.

**Wiring capacitance of switching nets** (fF, every extracted capacitor on the net, so bp
and t include the plates' own capacitance to substrate), from `make all` on commit
1625d5d (row placer) and on the floorplan (branch commit 407d1d7), each side:

| Net | Row placer | Floorplan |
|---|---|---|
| bp (A / B) | 2889 / 2889 | 2932 / 2933 |
| t (A / B) | 2488 / 2489 | 2508 / 2508 |
| mpg (A / B) | 258 / 258 | 243 / 249 |
| gn (A / B) | 231 / 206 | 212 / 202 |
| bst (A / B) | 176 / 174 | 176 / 178 |
| cpd (A / B) | 171 / 171 | 185 / 173 |
| drv | 83 | 66 |
| drvb | 78 | 65 |
| pdg | 40 | 30 |
| d6 | 39 | 45 |

The plates dominate and barely moved; drv and pdg fell 20 to 25 %, cpd and d6 rose 8 and
14 %.

**Loss table at code 1000, tt, before and after** (`signoff sim signoff/codalift.toml
pump_phase --corner tt`): before is the sign-off run inside .ci/run on commit b2bb549
(row placer, bias diode in the bias block); after is the floorplan with the bias as two
currents and the boost's delay inverters at L 0.5 (build/scratch/int5_pp_tt). Charges
in pC a side-A phase.

| Device group | Before | After |
|---|---|---|
| segment charge into B (loss_seg_pc) | 5.08 | 4.87 |
| MP's net charge into RAIL (loss_mp_pc) | 4.14 | 3.93 |
| lift (loss_lift_pc) | 0.95 | 0.93 |
| back-flow through MP (loss_rev_pc) | 0.034 | 0.034 |
| VH's draw from RAIL (loss_vh_pc) | 0.077 | 0.072 |
| MN boost driver (loss_boost_pc) | 0.58 | 0.58 |
| pull-down (loss_pd_pc) | 0.026 | 0.022 |
| the rest (loss_rest_pc) | 2.08 | 2.19 |
| pump core's draw a phase (loss_core_pc) | 11.88 | 11.57 |
| net charge at 1000 (q1_pc) | 3.96 | 3.79 |
| bias (idd1_bias_ua) | 9.6 | 7.3 |
| no-load core and bias (idd0_ua) | 15.2 | 21.4 |

The segment charge is smaller by the mirror's new ratio (section "Segment charge under
mismatch"); the lift and the boost did not move with the drawn wiring, whose largest
capacitances are the plates'. The bias block draws 2.3 uA less, and the two diodes in
the core 8.6 uA, so the no-load current of core and bias rose by 6.2 uA.

**Via arrays and metal widths at the plate current.** Limits from the kit's
sky130_fd_sc_hd__nom.tlef (average current, Tj 90 C): via1 0.29 mA, via2 and via3 0.48 mA,
via4 2.49 mA a cut; met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um, met5 10.17 mA/um.
The bottom plate's peak of 5.4 mA (code 1111) is set against these average limits; cuts
counted in the GDS:

| Net, place | Needed | Drawn |
|---|---|---|
| B, plate ear via3 | 5.4 / 0.48: 12 | 44 |
| B, plate ear via4 | 5.4 / 2.49: 3 | 3 |
| B, metal5 strap | 0.53 um | 4.8 um |
| B, metal4 riser | 0.79 um | 1.6 um |
| B, metal3 track, pull-down strip | 0.79 um | 2.6 um |
| B, via3 track to riser | 12 | 24 |
| B at XPD, via1 a stripe (2.7 mA) | 10 | 21 |
| B at XPD, via2 a stripe | 6 | 6 |
| B at XPD, metal2 stub a stripe | 0.96 um | 0.30 um: over the limit |
| T, strap, riser, track | as B | 4.8 / 1.6 / 2.6 um, 3 via4, 24 via3 |
| T, a top-plate column's via4 (1.35 mA) | 1 | 1 |
| T at MN, via1 / via2 a stripe (1.35 mA) | 5 / 3 | 30 / 6 |
| T at MN, metal2 stub | 0.48 um | 0.5 um |
| segment VDD, a side (0.9 mA) | 2 via3 | 5 |

RAIL, VDD at MN's source and VSS at the pull-down's source take the same chain as B and
T. The pull-down's metal2 stubs carry 2.7 mA peak each on 0.30 um (0.84 mA at the average
limit); they are within the rms limit (1.83 mA against about 0.3 mA rms), but not the
average limit at the peak, and the 0.44 um stripe pitch of the generated device leaves no
room; the generator's own li and metal1 stripes are not checked.

## CI time

- **Solver options do not buy time.** Copies of each whole-IP deck were run with one
  option changed at a time (tt and ss_cold): klu was slower; itl4 changed nothing;
  trtol=14 saved 24 % but moved the ripple at tt from 36 to 64 mV; bypass=1 saved 12 to
  22 % but moved startup's rail_end by 7 to 16 mV; bypass with trtol=10 moved ss_cold's
  ripple from 75 to 43 mV. In thresholds a 1 ns step saved 16 to 35 % but tripped one
  mismatch run 32 mV early at ff_hot. None was kept. In regulate the mean step is about
  0.2 ns, set by the error control, so the 5 ns maximum step never binds.

- **The model's block run took about 900 s a corner** with a 50 ps step (sign-off run,
  shared machine). Fix: benches/model/char.sp runs with a 100 ps step. A copy at tt moved
  every charge a phase by at most 0.2 % (q4_280_pc 12.349 to 12.362 pC) and took 260 s
  under the same load.

- **All six seg_ctrl flops flipped together in mid-phase** (regulate, tt, 10 uA,
  sign-off decks, gear at the default tolerances): at 3154.8 and 3804.9 ns, 4 ns after a
  CK2 edge with every input steady, hold_q1 and the four enable flops went to 1 at once,
  so four segments drove for one phase at a rail of 2.856 V, and HOLD rose for the next;
  hold_q1 also flipped alone at 1679.7 ns. Fix: scripts/stray_flips.py counts, in every
  whole-IP run, each change at the Q of every kit flop of the seg_ctrl netlist that is not
  the flop's first change after a CK2 rising edge, within its clock-to-output bound and
  to D's level at that edge (rows stray_flips_*, at most 0); the decks run the
  trapezoidal rule with a charge tolerance of 1e-16 C, where none of the 19 whole-IP runs
  of the sign-off run shows one (runs B and C below). The settings tried are below.

- **Settings tried, regulate at tt, 10 uA, 4.5 us** (copies of the sign-off deck, 8 to
  11 other runs sharing the machine, so the wall times are rough; the second group's
  times are ngspice's analysis time). The table gives the stray changes found and the
  rail over the window 1.5 to 4.5 us.

  | Setting | Stray changes | Time | Rail min / max / mean (V) | Ripple (mV) |
  |---|---|---|---|---|
  | gear, default tolerances | 3 events (above) | about 18 min wall | 2.8399 / 2.8628 / 2.8535 | 22.9 |
  | trapezoidal, xmu 0.4 | 2 events (1979 ns, 4130 ns) | about 15 min wall | not kept | |
  | trapezoidal, chgtol 1e-16 | none | about 31 min wall | not kept | |
  | gear, chgtol 1e-15 | none | about 34 min wall | 2.8423 / 2.8630 / 2.8543 | 20.7 |
  | gear, reltol 3e-4 | none | about 36 min wall | not kept | |
  | gear, trtol 1 | none | about 36 min wall | not kept | |
  | gear, reltol 1e-4 | none | about 46 min wall | 2.8421 / 2.8626 / 2.8539 | 20.6 |
  | gear, chgtol 1e-16 | unfinished at 35 min | | | |
  | trapezoidal, chgtol 1e-15 | none | 1,164 s | 2.8416 / 2.8629 / 2.8540 | 21.3 |
  | gear, chgtol 3e-15 | none | 1,691 s | not kept | |
  | gear, largest step 1 ns | 1 (EN1 at 3255.57 ns, 4.57 ns after CK2) | 1,403 s | not kept | |

  Gear and the trapezoidal rule flip alike. A likely reading, not traced in ngspice: the
  default charge tolerance (1e-14 C) exceeds the charge on a flop's internal node (a few
  fF at 1.8 V, an estimate), so the step control accepts large errors there.

- **The trapezoidal rule at chgtol 1e-15 still flipped at ss_cold.** regulate at 10 uA
  (3.5 us): EN1 rose 7.42 ns after a CK2 edge at 1508.7 ns, hold_q1 and HOLD at 1857.6 ns;
  startup: hold_q1 went to 1 against D at 0, 4.82 ns after CK2 at 9981.2 ns, and HOLD
  followed. Copies of the two ss_cold decks at once, five to eight runs sharing the
  machine, gave the figures below (startup to 10.05 us, past both events).

  | Deck | Setting | Stray changes | Analysis time | Rail min / max / mean (V), ripple (mV) |
  |---|---|---|---|---|
  | regulate, 10 uA | trapezoidal, chgtol 1e-15 | 3 | 804 s | 2.8251 / 2.8566 / 2.8492, 31.5 |
  | regulate, 10 uA | trapezoidal, chgtol 1e-16 | none | 724 s | 2.8406 / 2.8559 / 2.8498, 15.3 |
  | regulate, 10 uA | trapezoidal, chgtol 1e-17 | none | 859 s | 2.8407 / 2.8561 / 2.8503, 15.5 |
  | regulate, 10 uA | gear, chgtol 1e-15 | none | 818 s | 2.8407 / 2.8560 / 2.8502, 15.4 |
  | startup | trapezoidal, chgtol 1e-15 | 2 | 1,087 s (13 us) | |
  | startup | trapezoidal, chgtol 1e-16 | none | 810 s | |
  | startup | gear, chgtol 1e-15 | none | 828 s | |
  | startup | trapezoidal, chgtol 1e-15, reltol 1e-4 | none | 1,296 s | |

  The flips had doubled the ripple there (31.5 against 15.3 mV). Fix: trapezoidal rule,
  chgtol 1e-16 in every whole-IP deck, the cheapest of the clean settings in these runs;
  a global reltol of 1e-4 costs 1.6 times.

- **A clocked change at ss_cold takes up to 3.3 ns.** With a 3 ns bound at every corner,
  loadstep at ss_cold counted seven changes of EN1 3.1 to 3.3 ns after CK2, each to D's
  level. In the whole IP, CK2 to EN rising takes 1.78 to 1.95 ns at tt and 2.3 to 3.3 ns at
  ss_cold, falling about 0.9 ns (over the plan's 1.5 ns; signoff/pending,
  ck2_to_en_whole_ip). Fix: the bound follows the process, about 1.5 times the slowest
  clocked change seen there: 3 ns at tt and ff, 5 ns at ss.

- **The cure held at CI's three corners only.** regulate at ff, -20 C, 1.98 V, low
  passives, 10 uA (the fastest logic of the range), trapezoidal rule at chgtol 1e-16:
  EN1..EN4 rose together at 1104.0 to 1104.3 ns, 3.2 to 3.4 ns after CK2 rose, with
  every D at 0 (a copy of the deck to 1.25 us with every inner node of two enable flops
  saved, `signoff sim` on a scratch configuration of that crossing). The saved nodes
  show the cause. From 1102.9 ns the step grew to 233 ps while nothing moved; the step
  that ended at 1103.56 ns, 219 ps long, came as CK2 began to fall and the pump windows
  opened, and in that one accepted step every latch of the flop took the other state
  (the master's a_543_47 from 1.98 to 0.31 V, the slave's a_1108_47 from 0 to 1.24 V,
  a_1283_21 from 1.98 to 0.42 V) while CK2 still read 1.979 V; the stack node a_651_413
  went to -0.96 V, which no circuit can reach. Cause: the kit's cell netlist has no
  junction areas and no wiring, so the flop's stack nodes hold almost no charge and its
  storage nodes little more; an error in them stays under the step control's charge
  floor, and with a 219 ps step the capacitors no longer anchor the cross-coupled
  latches, so the Newton iteration settled in the other state. Fix: seg_ctrl's kit
  cells are simulated from their layout extraction (`signoff extract` on each cell
  used; scripts/build_seg_ctrl.sh), which gives every inner node its junctions and 0.01
  to 3.1 fF of wiring (dfrtp_4: stack nodes 0.09 to 0.34 um2 of junction, storage nodes
  1.2 to 3.1 fF of wiring), and the decks keep chgtol 1e-16, below the charge of every
  such node. The settings weighed on the same 1.25 us copy at that crossing, six runs
  sharing the machine, each ngspice's analysis time:

  | Flop netlist | Setting | Flip at 1104 ns | Analysis time |
  |---|---|---|---|
  | kit cells | trapezoidal, chgtol 1e-16 (the former decks) | yes | 141 s |
  | kit cells | gear, chgtol 1e-16 | no | 430 s |
  | kit cells | trapezoidal, chgtol 1e-16, trtol 1 | no | 561 s |
  | kit cells | trapezoidal, chgtol 1e-16, reltol 1e-4 | no | 695 s |
  | extracted cells | trapezoidal, default tolerances | no | 128 s |
  | extracted cells | gear, default tolerances | no | 199 s |
  | extracted cells | trapezoidal, chgtol 1e-16 | no | 203 s |

  The extracted cells at the default tolerances were the cheapest clean run, but there
  the 1e-14 C floor still lies above the charge of the flop's nodes: in that run one
  356 ps step spanned CK2's whole falling edge, and the flop kept its state only
  because its nodes now had capacitance to hold it. That rests on no bound, so it was
  not kept. The kept setting, extracted cells at chgtol 1e-16, costs about 1.4 times
  the former decks in that comparison; the merge of the pump core's parallel copies
  (below) pays for it. The box's whole-IP leg (`make box-ip`: regulate at 10 and
  100 uA at its five crossings, the new ff, -20 C, 1.98 V one included) and regulate,
  startup and loadstep at ss_cold and regulate at tt and ff_hot were then run on the
  kept setting: stray_flips 0 in every run (figures in the README, section 4).

- **The enables took up to 3.3 ns from CK2 in the whole IP.** bench en_load (the
  extracted pump core alone, each input stepped by an ammeter-fed source) read 172 fF on
  EN1, 125 fF on EN2..EN4 and 66 fF on HOLD at tt, nearly the same at ss_cold and
  ff_hot; of EN1's, 156 fF is drawn wiring (36.5 fF to EN2, 28.4 to CKB, 23.1 to CKA,
  14.7 to holdb, 12.9 to VSS) and about 16 fF the gates of two NAND3s and two NAND2s.
  The m4 port spines of each side column run the column's full height beside each other;
  widening the metal5 straps' spacing to 6 um moved EN1 by 0.5 fF (a scratch layout,
  not kept). With seg_ctrl's flops at drive 4 on that load, CK2 to EN was 1.40 ns at
  ss_cold and 0.69 ns at ff, -20 C, 1.98 V (drive 2: 2.00 ns at ss_cold), but the
  stock flow at ss_n40C_1v60 could not meet 1.5 ns on 192 fF (setup slack -0.205 ns
  with buf_12 after dfrtp_4; dfrtp_4 alone takes 1.58 ns there by OpenSTA). Fix: the
  pump core buffers each enable in its shared column (two inverters, the second
  W 2 / 4 um driving the straps to both sides), so seg_ctrl sees 48 to 54 fF on each EN
  (en_load at tt, the port's spine and strap) and 69 fF on HOLD, plus 20 fF of
  top-level wire; the core grows to 516.3 x 222.0 um (114,614 um2). seg_ctrl's flops are
  mapped at drive 4 (dfflibmap's dont_use on drives 1 and 2). In the whole IP, CK2 to
  the slowest clocked flop change (stray_flips' ck2_to_q_ns) is then 1.05 to 1.11 ns at
  the ss crossings and ss_cold, 1.24 ns in startup at ss_cold, and every enable and HOLD
  change lands 2.7 ns or more before the next window opens (en_timing's en_lead_ns, new
  rows en_lead_regulate, en_lead_startup, en_lead_loadstep, at least 0.5 ns). The
  stray-flip bound is now the plan's CK2-to-EN bound, 1.5 ns, at every process.

- **The main job printed rows for loads they do not judge.** `signoff sim` with
  `--at iload=100u,10u` prints one line a row with the worst figure over both loads,
  named by that load, so noload_current read 443 uA "at iload=100u". Fix:
  scripts/run_sim.sh runs one `signoff sim` a load, side by side, and
  scripts/rows_by_load.py shows only signoff's own lines of the rows that apply to that
  load, with one line for each other row saying where it is judged.

- **Magic exits 0 when its script fails.** The layout rule now sends Magic's 27,000
  lines to build/layout/magic.log, deletes the GDS first, and fails on a missing GDS or
  an `Error` line, printing the log's tail.

- **Levers on CI time**, each weighed on copies of the decks at tt against the sign-off
  deck in the same conditions, or on the traces of a sign-off run. The table gives each lever, the CPU time it
  saves and the figures it moved; a lever that moved a rail figure by more than 2 mV or a
  charge a phase by more than 1 % was not kept.

  | Lever | CPU saved | Figures moved | Kept |
  |---|---|---|---|
  | divider_tap_slip aimed at top_decisions (top_sensing, 1 us of the whole IP, rail held at three levels) in place of model_agreement | about 50 CPU-minutes: the fault reran the model bench, three whole-IP runs and three block runs (about 55), now three top_sensing runs (5.4 CPU-minutes in run C) | none: a fault's rerun; caught with wrong_bits 1 at tt (100 read at 2.825 V) | yes |
  | regulate and the model's transistor run cut from 4.5 to 3.5 us, window 1.5 to 3.5 us | a fifth of the simulated time of ten runs | on one tt, 10 uA trace: every rail figure within 0.1 mV (window 1.5 to 3.0 us moved the ripple by 1.0 mV) | yes |
  | startup cut from 7 us past VDD = 1.62 V to 3 us past it, at least 12 us | a quarter of the simulated time of three runs | settle_us reads the last excursion, 0.28 to 0.50 us after 1.62 V in runs B and C; a rail still out of band at the end reads over 1000 | yes |
  | `make sim` runs each regulate deck once, its trace read by the segment count and the plots | one run of each deck | none | yes |
  | pump_release at a 100 ps step (was 20 ps) | 592 to 135 s a run at tt | q4_rel_pc -0.07 %, vh_err_mv 0.004 mV, shifter delays at most 1.0 % | yes |
  | pump_phase at a 50 ps step | 512 to 317 s a run at tt | q1, q2, q4 within 0.14 %; qrev_pc +1.7 %, loss_rev_pc +1.0 % | no |
  | pump_phase at a 100 ps step | 512 to 126 s | loss_seg_pc +1.2 %, qrev_pc +2.1 %, loss_lift_pc -4.8 %, qpd_pct -3.8 % | no |
  | pump_phase with each code's window cut from 500 to 250 ns | 482 against 512 s, the machine's load differing | q4_pc +1.1 %, q2_pc +0.6 %: the charge a phase still drifts within a code's block | no |
  | the model bench's transistor run ended at 2.5 us, its window and the model's 1.5 to 2.5 us | 88.0 to 61.2 CPU-minutes (runs B and C below) | rail_err_mv +2.27 / +0.09 / +1.79 to +2.01 / -0.30 / +2.61 mV at tt / ss_cold / ff_hot (at most 0.8 mV) | yes |
  | the longest benches listed first in the configuration | none: signoff's order did not follow it | none | kept, no effect |
  | the pump core's exact parallel copies merged into one instance with m=N (scripts/merge_parallel.py on Magic's extraction: 432 to 267 devices, 62 MIM pieces to 5; end fingers whose junction areas differ stay apart; 448 to 283 once the enable buffers were added) | pump_phase 593 to 406 s; regulate 844 to 746 s at 100 uA and 656 to 457 s at 10 uA (tt, pairs side by side) | every charge a phase within 0.0002 %, every rail figure within 0.28 mV, stray_flips 0; signoff's netgen run on the merged netlist: circuits match, 9,756 fF of wiring as Magic's; m=2 equals two copies exactly on six kit devices (a tiny deck) | yes |
  | extraction thresholds dropping small couplings | not tried | | |

- **CPU time by bench.** The table gives each bench's ngspice analysis time in
  CPU-minutes, summed over its runs by scripts/cpu_table.py, in three sign-off runs
  inside `.ci/run` in fresh clones on this machine (8 cores, eight runs at a time), and
  an estimate of what the planned work adds. Column A is the run of 2026-12-23 (gear at
  the default tolerances, before the levers above); B is the run of commit 8563a0e
  (trapezoidal rule at chgtol 1e-16 and the levers kept); C is the run of commit a89be21,
  which also ends the model bench's transistor run at 2.5 us; D is the run of commit
  5497136 (seg_ctrl's cells from their layout extraction, the enable buffers, the pump
  core's exact copies merged). Column E is the run of commit 1ebcbc3 (the pump rate of
  design review D2, the segment-charge bench at every corner, the drawn floorplan and
  the drawn sensing blocks extracted in the whole-IP decks), with up to six other
  simulations sharing the machine for about its first hour. The analysis time is the
  time each run reports, which counts waiting where runs outnumber cores, so E's
  figures by bench are long; its CPU of the process tree, 456.9 CPU-minutes (user 455.7,
  system 1.2), is within the planned 430 to 460. Column F is the run of commit 9420739
  (the levers of "CI did not finish within its 120 minutes": the thresholds bench
  strobed by a copy of clkgen's last stage, KLU and bypass; with the falling ramp, the
  StrongARMs' stronger tail and latch, and signoff/thresholds_hot.toml), with one other run at a time on
  the machine for its first 16 minutes; its figures equal, row by row, those of the run of commit 838d8af, which took
  97.7 minutes and 504.9 CPU-minutes (user 502.4, system 2.5) with the box's whole-IP
  leg and up to three other runs sharing the machine.

  | Bench | A | B | C | D | Planned additions (estimate) | E | F |
  |---|---|---|---|---|---|---|---|
  | regulate (7 runs) | 70.3 | 92.2 | 97.3 | 76.6 | | 145.0 | 59.9 |
  | model: transistor run, characterisation, thresholds (3) | 54.9 | 88.0 | 61.2 | 55.0 | | 70.3 | 65.6 |
  | startup (3) | 62.1 | 72.5 | 76.1 | 60.3 | | 121.4 | 52.5 |
  | loadstep (3) | 25.0 | 49.2 | 47.6 | 40.5 | | 75.7 | 35.0 |
  | thresholds (90) | 38.3 | 44.2 | 44.4 | 44.1 | | 80.9 | 77.8 |
  | pump_phase (3) | 28.7 | 42.7 | 35.1 | 28.0 | | 34.5 | 37.8 |
  | pump_release (3) | 27.3 | 14.7 | 11.5 | 9.3 | | 10.2 | 12.5 |
  | top_sensing (3) | | 11.0 | 7.4 | 8.7 | | 9.1 | 6.8 |
  | faults | 40.3 | 8.6 | 5.4 | 7.2 | | 8.0 | 6.5 |
  | segment-charge bench, 30 mismatch samples a corner (90) | | | | | 30 to 60, at 20 to 40 s a run as thresholds | 29.3 | 35.6 |
  | three drawn sensing blocks, a row each | | | | | 35 to 65: their extraction in the whole-IP decks (10 to 20 % of about 250), and each row's block bench | 0.1 for their own rows; their extraction is in the whole-IP rows above | 21.3 for their own configurations, nearly all pump_core's core_phase |
  | thresholds_hot.toml (60) | | | | | | | 49.4 |
  | all | about 350 | 423.1 | 385.9 | 329.7 | about 430 to 460 | 584.4 | 460.7, with thresholds_hot.toml and the blocks' own configurations |
  | `.ci/run`, CPU (user and system) | not measured | 394.7 | 375.6 | 319.3 | | 456.9 | 434.9 |
  | `.ci/run`, wall | about 61 min | 60.3 min | 54.9 min | 47.1 min | | 83.5 min | 66.2 min |

  The whole-IP runs alone (regulate, the model's transistor run, startup, loadstep,
  top_sensing and its fault) took about 290 CPU-minutes in run B and 270 in run C, more
  than the plan's 180
  for the whole of CI before any block bench; every row, corner and fault of them stands,
  and each deck already ends where its figures end. At the cured numerics a whole-IP
  microsecond costs about 1.7 times what gear at the default tolerances cost (regulate:
  473 to 755 s for 4.5 us in A, 590 to 1,002 s for 3.5 us in B). The budget stays open
  (signoff/pending, ci_cpu_budget). Attempts: solver options on the decks (above, none
  kept); the levers kept in B; the model run cut in C. Listing the longest benches first
  in the configuration (run C) did not change the order in which signoff starts runs: in
  C as in B it started the seven regulate runs and startup at tt first, and the model
  runs among the last; in B they ran alone at the end of the rows for about ten minutes.
  Run C's longest run, startup at ss_cold, took 27.1 minutes; on a 2-core machine its
  375.6 CPU-minutes would take over three hours, beyond CI's 120 minutes. A deck's time
  also varies with the machine's load from run to run: pump_phase, the same deck in all
  three, took 28.7, 42.7 and 35.1 CPU-minutes.

- **The thresholds bench grew** with the falling ramp, reltol 1e-4 (section
  "Thresholds on a falling rail") and the 60 runs of signoff/thresholds_hot.toml: 150
  runs in place of 90. Copies of two mismatch samples ramped over 8.5 us at 1 ns and
  reltol 1e-4 took 142 to 148 s of analysis each with four runs sharing the machine, and
  175 s on average in 60 runs eight at a time, against about 70 s for the same deck at
  0.25 ns and the default reltol. The rail then moved 5 mV a strobe outside the rows'
  bands and dwelt ten strobes, 7.4 us in place of 8.5 us (128 to 140 s a run, five runs
  at a time). Within the bands it moves 0.89 mV a strobe, so that a trip that moves by one
  strobe when the step is halved moves by less than 1 mV (at 1 mV a strobe one such move
  read 1.002 mV). Levers weighed on the 8.5 us copies: KLU saved 14 % but moved one trip
  by 0.8 mV; reltol 2e-4 saved 17 % of the time and trtol 20 a third of the time points,
  each moving a trip by 1 mV; a largest step of 2 ns in place of 1 ns saved 1 %.

- **CI did not finish within its 120 minutes.** `.ci/run` on commit 999e116 was stopped
  at 7,200 s in signoff/thresholds_hot.toml, after codalift's whole run; the run of the
  commit before it (c6d7d2f) had taken 6,945 s there. In a fresh clone here the same
  commit's thresholds runs took 151 s each (80 runs, 201.5 CPU-minutes of analysis,
  eight runs at a time), against run E's 80.9 CPU-minutes for all 90, and
  thresholds_hot.toml adds 60 such runs. Cause: a growth of about 300 CPU-minutes of
  analysis against a CI that already ran within 4 % of its limit. Fix: the levers below, each
  weighed as the table above; the thresholds bench keeps reltol 1e-4, and its rows and
  samples stand.

  | Lever | CPU saved | Figures moved | Kept |
  |---|---|---|---|
  | thresholds: reltol 2e-4, trtol 20 and KLU | 164 to 76 s and 158 to 79 s (two samples, tt, 85 C, 1.62 V) | against reltol 1e-4 at the same step, 55 of 180 trips by one strobe or two (up to 1.78 mV, 30 samples); against half the step, 117 of 360 trips, six by two strobes (1.61 to 1.78 mV, ss, 85 C, 1.62 V) | no |
  | thresholds: the same with chgtol 1e-13 | 53 to 66 s a run | trips up to 100 mV off (six samples) | no |
  | thresholds: clkgen strobes two periods, then a copy of its last stage with the timing it read (section "Thresholds on a falling rail", circuit notes) | 35.2 to 8.7 s over the first 1.5 us with an ideal strobe; whole run about 65 s alone against about 145 s for the former deck two at a time | without mismatch within 0.001 mV (tt, 85 C, 1.62 V); sample 1 there: two of six trips by one strobe at most | yes |
  | thresholds: bypass, with KLU | 65 to 58 s (sample 1, alone) | none on sample 1 | yes |
  | whole-IP decks: KLU | 233 to 165 s (regulate at tt, 100 uA, first 0.6 us, two runs side by side; the factor time 60 to 17 s) | with bypass (next row), whole run of regulate at tt, 10 uA against the deck without both: lowest rail -0.17 mV, highest -0.03 mV, ripple +0.17 mV, supply current -0.06 uA, least enable lead +0.03 ns, stray_flips 0 in both; at ff with passives high, 10 uA (box), flop changes away from CK2 with both, with KLU alone and without either (README section 4) | yes |
  | whole-IP decks: bypass, with KLU | 150 to 99 s (the same) | the row above | yes |

## divider and strongarm

- **StrongARM drains pushed to 2.49 V at the strobe** (the input pair's channel charge).
  Fix: pair 16 x 1 instead of 8 x 2, and a self-timed tail: 2.14 V at tt, 2.39 V at
  ff_hot.
- **6.3 uA a comparator**: the tail ran through the whole CKS pulse. Fix: self-timed
  tail, 3.9 uA.
- **About 2 mV of hysteresis**: the NAND latch loaded the two sides by its state. Fix:
  equal inverters, then a NOR latch.
- **0.6 mV offset** from an asymmetric self-timing stack. Fix: two mirrored stacks.
- **Tap lag about 7 mV at 40 mV/us** (the string's parasitic). Fix: the MIM pairs are
  skewed by the string's demand plus 34 fF a tap (comparator input and wire), a value
  fitted in `thresholds` at tt only.
- **1.4 mV from kickback settling at different rates.** Fix: 1.03 Mohm from VREF to each
  reference node, matching the taps' time constant (about 3 us).

## Drawn sensing

The divider, the StrongARM (one cell, three instances) and the warm-up detector are drawn
by layout/divider.tcl, strongarm.tcl and warmup.tcl, on strips from layout/strip.tcl
(devices in rows, each net on a channel level set by hand, rows joined by explicit
metal4 drops; no router). Each has its own configuration (signoff/divider.toml,
strongarm.toml, warmup.toml: DRC, LVS, C extraction, one row at every corner), and the
whole-IP configuration simulates their extractions. Figures of the first full
`signoff run` of each configuration:

| Block | Area (um2) | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| divider | 53,806 | tap_280_ratio, -4 to 4 mV | 0.086 | 0.086 | 0.086 |
| strongarm | 1,912 | sa_decision_time, at most 3 ns | 2.61 | 3.57 | 2.37 |
| warmup | 10,767 | warm_trip_rise, 1.46 to 1.54 V | 1.519 | 1.517 | 1.516 |

- **The divider's MIMs.** Four of them (33.20 and 32.59 um wide) exceed the kit's 30 um
  for one MIM; each is drawn as two halves in parallel, which LVS matches by area.
- **The warm-up's snaked units** are drawn 51.975 um a segment so that the extraction
  reads 100.095 um a unit; drawn at 50 um they read 95.97 um. The divider's reference
  resistors extract as 1107.29 um against 1105.1 um; both within LVS's 1 %.
- **The divider's estimated wire loads** (six 10 fF) left its schematic: LVS refuses
  ideal elements, and the whole-IP benches now simulate the drawn wiring.
- **A StrongARM via dropped off the grid.** The first drawing placed the links between
  channels at an unrounded x; off the 5 nm grid Magic dropped the via3 cut and the net
  opened (LVS). Fix: link positions rounded to the grid in strip.tcl.
- **The StrongARM misses its 3 ns at ss_cold: 3.57 ns** (the schematic alone 2.21 ns).
  The layout adds 4 to 13 fF to xa/xb, dp/dn and the output latch, which the 0.42 / 0.84
  output gates drive with no margin; taking each group's wiring out of the extracted
  netlist saves about 0.5 ns, all of it 2.2 ns. Five drawings: one strip 4.02 ns at tt;
  strips stacked with risers at the side 4.12 ns at tt; strips centred with mirrored
  drops 2.76 ns at tt and 3.82 at ss_cold; tracks 0.8 um apart with the output latch
  reordered 3.60 at ss_cold; xa, xb, dp and dn on the channels next to their devices
  3.57 ns. The row was met once the pair and latch were redrawn mirror-symmetric with a
  stronger tail and latch for the falling-rail thresholds (section "Thresholds on a
  falling rail"): 2.06 ns at ss_cold (`signoff run signoff/strongarm.toml`).
- **Thresholds on the drawn sensing** (`signoff sim signoff/codalift.toml thresholds
  --corner ss_cold --samples 30`, extracted divider, comparators and core): 2.75 V tap
  -8.0 to +4.0 mV, 2.80 V -12.9 to +4.0, 2.85 V -9.0 to +6.0, order at least 35.1 mV;
  the schematic sensing in the sign-off run of commit b2bb549 gave -7.0 to +7.0, -9.0 to
  +5.0 and at least 38.0 over its 90 values (three corners). `regulate` at ss_cold,
  100 uA, on the same: rail 2.771 to 2.804 V, stray_flips 0, the least enable lead
  5.3 ns.

## Thresholds on a falling rail

- **The comparators tripped 8 to 12 mV low on a falling rail at 85 C and 1.62 V.** The
  thresholds bench, ramped up and then back down (benches/thresholds.sp), on the drawn
  divider and StrongARMs extracted, without mismatch: the falling trips at tt_hot_low
  were -9.7, -8.7 and -7.7 mV and at ss_hot_low -11.7, -9.7 and -9.7 mV, the rising trips
  -0.3 and +1.7 to +2.7 mV; at ff_hot the falling trips were -8.6 mV (`signoff sim` on
  the comparator as then drawn). Cause, from the waveforms of one extracted comparator
  with ideal input sources and the clock generator's strobe (tt, 85 C, 1.62 V): CKS stays
  high about 4.3 ns there, and the latch had not resolved when it fell. With 2.5 mV at
  the input xa fell only to 0.45 V while xb stopped at 1.36 V; with less, neither
  inverter's output passed the NOR latch's threshold, so the SR latch kept the previous
  decision over a band of 3.1 mV at the input (7 mV on the rail). The drawn latch loaded
  xb from CKS with 1.51 fF against xa's 1.18 fF, and dp from cs with 2.48 fF against
  dn's 1.43 fF, which put the band's middle 1.7 mV below zero at the input, so that the
  rising trip lay near nominal and the falling trip far below it (a copy with each mirror
  pair of wiring capacitances averaged: the middle at 0, the band as wide). Redrawn
  mirror-symmetric with a stronger tail (W 2, L 0.5), the band's middle was at -0.3 mV
  and the band still 1.3 mV wide at tt and 2.2 mV at ss (85 C, 1.62 V). The self-timed
  tail's stacks, gated by xa and xb, lose drive as both fall and so slow the
  regeneration: with the tail node tied to VSS (a diagnostic copy) the band closed to
  0.07 mV. Fix: the pair and the latch drawn mirror-symmetric (INP's half, the tail in
  two halves, INN's half; xa's half gated by xb, xb's mirror half gated by xa, crossing
  at the centre; CKS to xa and to xb within 0.02 fF), the tail W 2, L 0.5 (was W 1,
  L 1), the stacks W 1 (was 0.5) and the cross-coupled pairs W 1.5, L 0.25 (was W 1,
  L 0.5). With ideal sources the band is 0.14 mV at the input at tt and ss, 85 C, 1.62 V.
  Without mismatch every trip, rising and falling, lies within -2.6 to +0.6 mV at tt,
  ss_cold, ff_hot and both hot, low-supply corners, and within -1.8 to +0.2 mV at the
  box's five crossings (`BOX_BENCHES="thresholds sa_decision" bash box/run.sh` on commit
  9420739). The
  comparator draws 7.1 uA at tt against 6.3 uA before (sa_decision), and decides in
  2.34 ns at ss_cold against 3.89 ns.
- **Tried and not kept.** A stronger tail alone on the former drawing narrowed the band
  to 0.7 mV but left its middle 2.7 mV below zero at the input. Ending the evaluation by
  a NOR of the two inverter outputs in place of the stacks closed the band to 0.05 mV,
  but the comparator then drew 11.3 uA at tt against 7.3 uA (three comparators: 12 uA
  more from VDD). On the mirror drawing, stacks of W 1 and W 2 with the cross-coupled
  pairs at L 0.5 left 0.7 and 0.2 mV at ss, 85 C, 1.62 V, with 8.3 and 9.4 uA at tt.
- **A top-level instance of a subcircuit with parameters left a sample without
  mismatch.** The first two-part thresholds bench (circuit notes, thresholds) strobed the
  comparators through a top-level instance of clkgen_inv with its sizes given: in
  mismatch sample 1 at tt, 85 C, 1.62 V every trip, rising and falling, of all three
  comparators read +1.8 to +2.7 mV, the three rising trips within 0.002 mV of one another,
  where the former deck read -8.0, +7.1 and +7.3 mV. The former deck with one such
  instance added, driving nothing, gave the same +2.6 mV trips (rising, to 3.7 us), and
  the same deck with a bare .control block or an alter before the run kept the sample's
  mismatch. Cause not traced inside ngspice. Fix: the copy of clkgen's last stage in a
  subcircuit of the deck without parameters, after the comparators, so that each
  sample's draws for the divider and the comparators stay those of the former deck: sample
  1 then read -8.0, +7.1 and +8.0 mV rising.

## warmup and seg_ctrl

- **No headroom with pfet_01v8 loads** at VDD 1.36 V (|Vgs| 0.9..1.2 V at 1 uA). Fix:
  pfet_01v8_lvt loads and a long (L 4) input pair.
- **Offset sigma 9.8 mV** from the loads. Fix: loads W 8 / L 2: 4.5 mV.
- **The supply-low clamp released at 0.6..0.8 V** with VREF at 0. Fix: a resistor load
  that draws only while WARM = 1, a series PMOS cutting the output stage, a pull-down.
- **WARM low at VDD 0.8 V in some samples** (ss_cold, ff_hot). Fix: lvt PMOS in the
  inverters and inverters skewed to the level they must hold at low VDD.
- **Yosys merged the EN4 flop into EN3's.** Fix: the flops carry `keep`.

## Rail model

- **The model pumped every other phase.** The pump window's process waited through the
  window (5.2 ns to its opening, 20.6 ns open), 25.8 ns in all, so it missed the next
  CLK edge: half the charge, the rail settled at 2.777 V against the transistors'
  2.804 V (rail_err_mv -27.4 at tt, first `signoff sim ... model` run). Fix: the window's
  edges are scheduled as non-blocking assignments at each CLK edge, and the segment count
  is read at the window's rising edge. The same run's parameters then gave +0.9 mV.
- **The segment mean read zero.** The bench summed four one-bit enables in one-bit
  arithmetic. Fix: `$countones`.
- The charge a phase is not n times one segment's: at tt the rail gets 1.68, 5.12 and
  12.35 pC a phase at codes 1000, 1100 and 1111 (2.80 V), about 3.4 pC a segment less a
  fixed 1.7 pC, while the pump core draws 7.86, 15.07 and 29.83 pC a phase from VDD. The
  one-segment code therefore delivers a fifth of its supply charge, and the share of
  phases spent at that code sets the efficiency at 100 uA (design notes, "Power at 100
  uA").

## seg_ctrl flow

The worst setup path of the first flow run was the `hold` output (1.5 ns budget from
CK2): a clk input buffer, two clock-buffer levels, the flop, an inverter and the port
buffer, 1.83 ns at ss_n40C_1v60. Each attempt below is one `bash flow/run.sh`, worst
setup slack at the slow corner.

| Attempt | Setup slack (ns) | Kept |
|---|---|---|
| first cut (set flops don't-use, one flop an output) | -0.330 | |
| inputs driven as in the IP (clk by inv_2, the CK2 inverter's size) | -0.179 | yes |
| larger clock-tree clusters | -0.179 | no |
| clock buffers removed after the clock-tree step (six sinks) | +0.159 | yes |
| no output port buffers | +0.255 | yes |
| dfrtp_1 don't-use | +0.195 | no |
| hold from a dfrbp's Q_N | -0.111 | no |
| outputs loaded as measured in the whole IP (192, 146 and 86 fF), dfrtp_1 and _2 don't-use | -0.205 | no |
| pump core buffers its enables: loads 68 to 89 fF, dfrtp_1 and _2 don't-use | -0.093 | no |
| the same loads, the flow's own sizes (dfrtp_2 on en, dfrtp_1 and buf_12 on hold) | +0.014 | yes |
| pump_q, the seventh flop on CK2 (design review D2) | -0.030 | |
| dfrtp_1 and _2 don't-use with seven flops (hold through a clkinv_8) | -0.163 | no |
| clkgen's CK2 inverter from W 1.3 / 2.6 to 2.6 / 5.2 um (its first stage 0.65 / 1.3), the SDC's driving cell inv_4 | +0.072 | yes |

The last three rows follow the measured loads (bench en_load, section "CI time"). At
drive 4 a reset flop takes 1.2 ns to Q at ss_n40C_1v60 even lightly loaded, so the hold
path through the set flop's inverter missed; the flow's resizer, left its own choice,
meets the 1.5 ns budget with 14 ps to spare; with pump_q the clk port carries one more
flop and the hold path missed by 30 ps, which a CK2 inverter of twice the width mends
(72 ps to spare). The transistor netlist keeps drive 4,
which is faster at the analog corners (CK2 to EN at most 1.24 ns, section "CI time").

The stock flow has no setting that skips the clock tree; the hook flow/no_clock_tree.tcl
removes the `clkbuf_*` cells and fails if there are none or some remain. With no tree
there is no skew, and hold slack at the fast corner is 0.25 ns.
