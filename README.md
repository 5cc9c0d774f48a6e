# Codalift

Codalift is a SKY130 regulated on-chip voltage doubler for CMOS image sensors. It lifts
the 1.8 V supply (1.62..1.98 V) to a 2.8 V rail (2.70..2.90 V) for the pixel array's
transfer-gate and reset drivers, at 10..100 uA into 200 pF, from -20 to 85 C, from the
sensor's 20 MHz clock and 1.2 V reference. Its technique is the automatic driving
buffer ("Design and Implementation of Regulated Charge Pump with High Precision for
USB-OTG Application", KAIST master's thesis, 2003, section 4.1.4): three clocked
StrongARM comparators watch the rail through a compensated divider at 2.75, 2.80 and
2.85 V and choose how many of four equal driver segments push the bottom plates of the
two 50 pF pump capacitors each phase: none above 2.85 V, one between 2.80 and 2.85 V,
two between 2.75 and 2.80 V, all four below. Each segment's last stage is a mirror leg
of a VREF/R bias, so it moves a limited charge per phase, and the pumping strength
follows the load while the ripple does not. A warm-up comparator (1.50 V rising,
1.40 V falling) holds the pump until the supply is up; the segment control is
synthesisable SystemVerilog built to kit standard cells and simulated as transistors.

```
 VREF ─┬───────────┬────────────────┬────────────────────────┐   VREF feeds gates only
       ▼           ▼                ▼                        ▼
 VDD ─► warmup   bias ─IBP─┐    strongarm x3 ◄─T275,T280,T285─ divider ◄──┐
          │ WARM           │        ▲  │ C275 C280 C285                   │
          ▼                │   CKS  │  ▼                                  │
 CLK ─► clkgen ────────────┼────────┘  seg_ctrl (SystemVerilog, kit cells)│
          │ CKA CKB   CK2 ─┼──────────►│ EN1..EN4, HOLD    (WARM resets it)
          ▼                ▼           ▼                                  │
       pump_core: 2 sides x 4 driver segments, 2 level shifters,          │
       VH selector, bootstrapped precharge switches, diodes,              │
       pass switches, 2 x 50 pF ──────────────────────────────────────────┴──► RAIL
```

## 1. Results

Every figure below comes from the sign-off run inside `.ci/run` of 2026-12-23 in a fresh
clone on this 8-core machine (`signoff run signoff/codalift.toml`, verdict SIGNOFF OPEN),
on the circuit of this commit. Every block is transistors; the pump core is its drawn
layout's C extraction ("extracted"), every other block its schematic ("schematic"). Each
figure is the worst over the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, passives
high) and ff_hot (1.98 V, 85 C, passives low), and for the thresholds over 30 fixed-seed
mismatch samples at each corner. The table gives each row, its limit and its status.

| Row | Limit | Figure (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: mean rail at 100 uA | 2.70..2.90 V | 2.804 V | tt | extracted core | met |
| function: mean rail at 100 uA | 2.70..2.90 V | 2.794..2.812 V | ss_cold..ff_hot | extracted core | met |
| settled_min at 10 and 100 uA | >= 2.70 V | 2.754 V | ss_cold, 100 uA | extracted core | met |
| settled_max at 10 and 100 uA | <= 2.90 V | 2.883 V | ss_cold, 10 uA | extracted core | met |
| ripple at 10 and 100 uA | <= 80 mV | 75.3 mV | ss_cold, 100 uA | extracted core | met |
| ripple_light_stretch at 10 uA | <= 40 mV | 42.6 mV | ss_cold | extracted core | missed (stretch) |
| startup_time | <= 6 us | 0.542 us (tt 0.345, ff_hot 0.281) | ss_cold | extracted core | met |
| loadstep_min | >= 2.65 V | 2.777 V | ss_cold | extracted core | met |
| loadstep_max | <= 2.95 V | 2.868 V | ff_hot | extracted core | met |
| threshold_275 error | +-20 mV | -6.9..+7.0 mV | 90 samples | schematic | met |
| threshold_280 error | +-20 mV | -9.0..+5.0 mV | 90 samples | schematic | met |
| threshold_285 error | +-20 mV | -8.1..+5.0 mV | 90 samples | schematic | met |
| threshold_order: smallest gap | > 0 mV | 38.0 mV | ss_cold | schematic | met |
| noload_current | <= 170 uA | 97.4 uA | tt | extracted core | met |
| efficiency at 100 uA | >= 45 % | 35.7 % (IDD 440 uA) | tt | extracted core | missed: pending |
| efficiency_stretch | >= 55 % | 35.7 % | tt | extracted core | missed (stretch) |
| bias_stability: phase margin | >= 60 deg | 71.4 deg (tt 76.0, ff_hot 79.2) | ss_cold | schematic | met |
| model_agreement | +-20 mV | not measured | | | pending: the model is not built |
| logic_bench, logic_reset | 0 | not measured | | | pending: not built |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0 ns, 0 | not measured | | | pending: not built |

The project's own rows hold the review's findings (doc/design_review.rst) on the
extracted core at every corner, in the same run.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| review_f1_reverse_close | <= 0.1 pC | 0.0067 pC | ss_cold | met |
| review_f1_pulldown_delay | >= 1 ns | 4.78 ns | ff_hot | met |
| review_f2_precharge | <= 30 mV | 59.9 mV (tt 27.3, ff_hot 19.3) | ss_cold | missed: pending |
| review_f10_pulldown | <= 2 % | 1.40 % | ss_cold | met |
| review_r2_reverse | <= 0.1 pC | 0.48 pC (tt 0.34, ff_hot 0.20) | ss_cold | missed: pending |
| review_vh_release | >= -100 mV | -398 mV (tt -98, ff_hot -88) | ss_cold | missed: pending |
| review_vh_pumping | >= -100 mV | -77 mV | ff_hot | met |

The planted fault bias_comp_wrong_node (the bias loop's compensation MIM on the wrong
node) was caught by bias_stability at 14.6 degrees.

The efficiency row is missed after three recorded attempts (doc/design-notes.md,
"Power at 100 uA"). On the schematic with estimated plate and wire loads it reached
44.3 % at tt (`signoff sim`, before the core was drawn); the drawn core's wiring on its
switching nets costs about 1.9 pC a phase more than the estimates, and the extracted
figure is 35.7 %. The precharge and VH rows missed at ss_cold come from the same wiring.

At typical the segment count follows the rail as the technique says. The counts below
come from an earlier `make sim` trace (regulate at tt, window 1.5..4.5 us), made on the
schematic with estimated loads, before the core was drawn, before the whole-IP decks
moved to gear integration, and with the earlier clkgen, bias and MP W 40; `make sim` has
not been run again on this circuit. Each decision is paired with the rail at the strobe
that made it, and spec is the count the specification gives for that bracket.

    tt, 100 uA (119 decisions)            tt, 10 uA (119 decisions)
    rail bracket   spec  n=0 n=1 n=2 n=4   rail bracket   spec  n=0 n=1 n=2 n=4
    below 2.75 V      4    0   0   0   0   below 2.75 V      4    0   0   0   0
    2.75..2.80 V      2    0   0  35   0   2.75..2.80 V      2    0   0   0   0
    2.80..2.85 V      1    0  80   4   0   2.80..2.85 V      1    0  25   0   0
    above 2.85 V      0    0   0   0   0   above 2.85 V      0   94   0   0   0

Plots: doc/plots/segcount_tt_100u.png and segcount_tt_10u.png (scripts/segcount.py
--png on that trace).

## 2. Pump core layout

The pump core is drawn by `layout/pump_core.tcl`, a Magic Tcl script that places the
kit's device generators (magic::gencell) and draws every strap itself. The two 50 pF MIM
arrays are mirror images either side of the core, each side's four driver segments are
one drawn row placed four times in one orientation, and side B with its level shifter
is side A mirrored. MN and the gate-precharge devices sit in isolated p-wells inside
deep n-wells tied to VH. `make layout` writes build/layout/pump_core.gds;
scripts/layout_png.py made doc/plots/pump_core_layout.png from it.

![pump core layout](doc/plots/pump_core_layout.png)

The drawn core's own sign-off is `signoff run signoff/pump_core.toml` (kind analog):
zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, C
extraction, the row core_charge on the extracted core alone (benches/core_phase.sp),
an area goal, and the planted layout fault. The table gives its figures.

| Check | Figure | Status |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's rules | 0 errors | pass |
| LVS, Magic extraction against ip/pump_core.spice | match | pass |
| area (pump_core.area_um2) | 111,471 um2 (500.3 x 222.0 um), goal <= 120,000 | pass |
| core_charge: net charge a phase into 2.8 V at 1100, extracted core alone | 2.96 pC at ss_cold (tt 3.33, ff_hot 3.61), limit >= 2.7 pC | pass |
| planted fault layout_missing_strap (segment 4's output strap left out) | caught by LVS | pass |

These are from the same `.ci/run` (`signoff run signoff/pump_core.toml`, SIGNOFF PASS).
The extraction gives each bottom plate 0.43 pF to VSS (against the 0.9 pF once
estimated) and each top plate 36 fF.

## 3. CPU time

The sign-off run's CPU time is ngspice's analysis time, one thread a run, from the same
`.ci/run` (8 runs sharing the machine). The table lists it by bench.

| Bench | Runs | Seconds a run | CPU-minutes |
|---|---|---|---|
| regulate | 7 | 326..556 | 49.7 |
| startup | 3 | 866..994 | 47.1 |
| thresholds | 90 | 21..27 | 33.6 |
| pump_release | 3 | 452..487 | 23.5 |
| pump_phase | 3 | 383..419 | 20.0 |
| loadstep | 3 | 373..434 | 20.0 |
| bias_loop (and its fault) | 6 | under 1 | under 0.1 |

In all about 194 CPU-minutes, over the plan's 100 (pending as ci_cpu_budget). The whole
`.ci/run` took 29 minutes of wall time, of which the codalift configuration's rows took
1597 s and the pump core's configuration about 2.5 minutes. The whole-IP decks integrate
with gear, about twice the cost of the trapezoidal rule, since the latter's ringing
flipped the kit flops (doc/design-notes.md).

## 4. Crossings

The specification's crossings beyond CI run by `make box` (box/box.toml, box/run.sh):
each block's shortest bench (pump_phase, pump_release, thresholds without mismatch,
sa_decision, warmup_trip, bias_loop, seg_logic, clk_timing) at ff 85 C 1.62 V, ss 85 C
1.62 V, ss with resistors and capacitors low, and ff with them high. Its one run so far
was on the schematic pump core with MP W 40, before the core was drawn: 32 runs, none
failed, and these rows missed. The crossings have not been run again on the extracted
core.

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| all four | pump_phase qrev_pc (R2) | 0.59 to 0.96 pC | at most 0.1 pC |
| ss, 85 C, 1.62 V | pump_phase q2_pc (F6 floor) | 3.03 pC | at least 3.2 pC |

The closest met figures there were the StrongARM decision time, 2.94 ns at ss, 85 C,
1.62 V (limit 3 ns), the bias loop's phase margin, 71 to 79 degrees, and VH's worst error,
-67 mV (limit -100 mV).

The review's F6 sweep runs by `make f6` (regulate at 90, 100 and 110 uA at ss_cold and
ff_hot, on the extracted core). Its one run, on the circuit of this commit, gave the
figures below. At ff_hot the rail sits in the one-segment bracket. At ss_cold it reaches
the 2.75 V trip from 100 uA up, and the ripple doubles; signoff/pending
lists the case (review_f6_ss_cold).

| Corner | Load | Mean rail | Lowest | Ripple | Segments (mean) |
|---|---|---|---|---|---|
| ss_cold | 90 uA | 2.798 V | 2.781 V | 34.8 mV | 1.44 |
| ss_cold | 100 uA | 2.794 V | 2.754 V | 75.3 mV | 1.58 |
| ss_cold | 110 uA | 2.792 V | 2.743 V | 78.3 mV | 1.65 |
| ff_hot | 90 uA | 2.814 V | 2.793 V | 45.3 mV | 1.03 |
| ff_hot | 100 uA | 2.812 V | 2.792 V | 42.5 mV | 1.09 |
| ff_hot | 110 uA | 2.809 V | 2.789 V | 41.2 mV | 1.16 |

## 5. Set-up

Two commands do all the set-up, from a clone on a machine of the project's kind
(ngspice, Magic, Netgen, KLayout, Yosys, Icarus and the `signoff` command installed, the
sky130A kit under $PDK_ROOT):

    make sim     # the main job: the whole IP at typical, 100 uA and 10 uA
    make test    # the tests: the project's own tests, then signoff on each configuration

`make` alone builds what the simulations use: seg_ctrl synthesised by Yosys into
build/seg_ctrl.spice, and the drawn pump core in build/layout/. `.ci/run` installs the
Debian packages the scripts import (python3-pytest, python3-numpy, python3-matplotlib)
and runs `make test` with an empty HOME.

The project needs the sign-off command `signoff` (read `signoff help`). `make test` runs
`signoff run` on each configuration in signoff/: codalift.toml (kind models, the whole
IP's rows) and pump_core.toml (kind analog, the drawn core). The last line of each run
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which CI prints. Nothing is released while a row
is open.

## 6. Files

The project's files are laid out as follows.

| Path | What |
|---|---|
| ip/ | one block a file, hand-written SPICE on kit devices: codalift (top), pump_core, clkgen, divider, strongarm, warmup, bias |
| rtl/seg_ctrl.sv | the segment control; scripts/build_seg_ctrl.sh and scripts/seg_ctrl_spice.py make build/seg_ctrl.spice from it |
| layout/ | pump_core.tcl and lib.tcl: the pump core drawn in Magic Tcl |
| benches/ | plain ngspice decks: regulate, startup, loadstep, thresholds and bias_loop for the locked rows; pump_phase, pump_release, core_phase, clk_timing, sa_decision, warmup_trip, seg_logic for the blocks |
| signoff/ | codalift.toml, pump_core.toml, the locked limits' copy, and pending |
| box/ | the crossings' configuration and runner (`make box`) |
| scripts/ | the main job, the segment count (segcount.py), the layout picture |
| tests/ | tests of the project's scripts; tests/faults/ holds the planted faults |
| doc/ | design_review.rst (the review's cases), design-notes.md (failures met, with cause and fix, and the loss table), plots/ |

## 7. What is not built yet

The real-number rail model, the logic bench and reset test, the OpenROAD flow of
seg_ctrl, the datasheet, and the two planted faults that need the model and the logic
bench. Each stands in signoff/pending with the locked rows it leaves unmeasured.
