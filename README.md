# Codalift

Codalift is a SKY130 regulated on-chip voltage doubler for CMOS image sensors. It lifts
the 1.8 V supply (1.62..1.98 V) to a 2.8 V rail (2.70..2.90 V) for the pixel array's
transfer-gate and reset drivers, at 10..100 uA into 200 pF, from -20 to 85 C, from the
sensor's 20 MHz clock and 1.2 V reference. Its technique is the automatic driving
buffer ("Design and Implementation of Regulated Charge Pump with High Precision for
USB-OTG Application", KAIST master's thesis, 2003, section 4.1.4): three clocked
StrongARM comparators watch the rail through a compensated divider at 2.75, 2.80 and
2.85 V and choose how many of four equal driver segments push the bottom plates of the
two 50 pF pump capacitors: none above 2.85 V, one between 2.80 and 2.85 V, two between
2.75 and 2.80 V, in every other phase (one side pumps once a clock period), and all four
in every phase below 2.75 V. Each segment's last stage is a mirror leg of a VREF/R
bias, so it moves a limited charge per phase, and the pumping strength follows the load
while the ripple does not. A warm-up comparator (1.50 V rising,
1.40 V falling) holds the pump until the supply is up; the segment control is
synthesisable SystemVerilog built to kit standard cells and simulated as transistors.

```
 VREF ─┬───────────┬────────────────┬────────────────────────┐   VREF feeds gates only
       ▼           ▼                ▼                        ▼
 VDD ─► warmup   bias IBA/B┐    strongarm x3 ◄─T275,T280,T285─ divider ◄──┐
          │ WARM           │        ▲  │ C275 C280 C285                   │
          ▼                │   CKS  │  ▼                                  │
 CLK ─► clkgen ────────────┼────────┘  seg_ctrl (SystemVerilog, kit cells)│
          │ CKA CKB   CK2 ─┼──────────►│ EN1..EN4, HOLD    (WARM resets it)
          ▼                ▼           ▼                                  │
       pump_core: 2 sides x 4 driver segments, 2 MP gate drives,          │
       VH selector, bootstrapped precharge switches, diodes,              │
       pass switches, 2 x 50 pF ──────────────────────────────────────────┴──► RAIL
```

## 1. Results

The datasheet, doc/datasheet.md, gives every figure by corner, the loss table, the rail
model, the segment control's figures and the curves. The table below gives each locked
row's worst figure over the corners tt, ss_cold and ff_hot (and over 30 fixed-seed
mismatch samples a corner for the thresholds), from the sign-off run inside `.ci/run` in
a fresh clone of commit b2bb549 on this machine on 2026-12-25 (`signoff run
signoff/codalift.toml`). Every block is transistors; the pump core is its drawn layout's
C extraction with exact parallel copies merged ("extracted"), seg_ctrl its kit cells'
layout extractions, every other block its schematic.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, function: mean rail at 100 uA | 2.70 to 2.90 V | 2.792 to 2.805 V | ss_cold, ff_hot | extracted core | met |
| settled_min at 10 and 100 uA | at least 2.70 V | 2.776 V | ss_cold, 100 uA | extracted core | met |
| settled_max at 10 and 100 uA | at most 2.90 V | 2.868 V | ff_hot, 10 uA | extracted core | met |
| ripple at 10 and 100 uA | at most 80 mV | 42.0 mV | ff_hot, 100 uA | extracted core | met |
| ripple_light_stretch at 10 uA | at most 40 mV | 23.3 mV | ff_hot | extracted core | met (stretch) |
| startup_time | at most 6 us | 0.563 us | ss_cold | extracted core | met |
| loadstep_min, loadstep_max | 2.65 to 2.95 V | 2.775 to 2.868 V | ss_cold, ff_hot | extracted core | met |
| threshold_275, _280, _285: error | within 20 mV | -9.0 to +7.0 mV | tt and ss_cold, ss_cold | schematic | met |
| threshold_order: smallest gap | above 0 | 38.0 mV | tt, ss_cold | schematic | met |
| noload_current | at most 170 uA | 78.1 uA | tt | extracted core | met |
| efficiency at 100 uA | at least 45 % | 42.8 % (IDD 366.3 uA) | tt | extracted core | missed: pending |
| efficiency_stretch | at least 55 % | 42.8 % | tt | extracted core | missed (stretch) |
| bias_stability: phase margin | at least 60 deg | 65.1 deg | ss_cold | schematic | met |
| model_agreement: model minus transistors | within 20 mV | -3.5 mV | tt | model against extracted core | met |
| logic_bench: failed checks | 0 | 0 | | RTL (Icarus) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | RTL (Icarus) | met |
| flow_setup_slack | at least 0 ns | 0.072 ns | ss_n40C_1v60 | routed (OpenROAD) | met |
| flow_hold_slack | at least 0 ns | 0.230 ns | ff_n40C_1v95 | routed (OpenROAD) | met |
| flow_violations | 0 | 0 | | routed (OpenROAD) | met |

The project's own rows hold the review's findings (doc/design_review.rst) on the
extracted core at every corner, the segment charge under mismatch, the flops' numerics
and the enables' timing in every whole-IP run, and the comparators' decisions in the
whole IP, in the same run. The segment-charge rows ran 30 samples at tt only in that
run; they now name all three corners, and the 30-sample runs at ss_cold and ff_hot on
this circuit's bias and core are in the design notes ("Segment charge under mismatch").

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| review_f1_reverse_close | at most 0.1 pC | 0.026 pC | ss_cold | met |
| review_f1_pulldown_delay | at least 1 ns | 1.69 ns | ff_hot | met |
| review_f2_precharge | at most 30 mV | 32.4 mV (tt 21.0, ff_hot 15.5) | ss_cold | missed: pending |
| review_f10_pulldown | at most 2 % | 0.88 % | ss_cold | met |
| review_r2_reverse | at most 0.1 pC | 0.038 pC | ss_cold | met |
| review_vh_release | at least -100 mV | -69.3 mV | ss_cold | met |
| review_vh_pumping | at least -100 mV | -24.1 mV | ff_hot | met |
| review_d1_vh_draw | at most 0.15 pC | 0.077 pC | tt | met |
| seg_charge_two: code 1100, 30 samples | at least 5.9 pC | 8.81 pC | tt | met |
| seg_charge_one: code 1000, 30 samples | at most 4.9 pC | 4.10 pC | tt | met |
| stray_flips_regulate, _noload, _startup, _loadstep, _model, _top_sensing: seg_ctrl flop changes away from a CK2 edge | at most 0 | 0 in each whole-IP run | every run | met |
| en_lead_regulate, _startup, _loadstep: least time from an EN or HOLD change to the next window's opening | at least 0.5 ns | 2.84 ns | ff_hot, loadstep | met |
| top_decisions: comparator bits read wrong at 2.775, 2.825, 2.875 V | at most 0 | 0 | every corner | met |

The four planted faults, each a patch that signoff applies to a copy, were caught in the
same runs. The table gives the row that caught each one.

| Fault | Slip | Caught by |
|---|---|---|
| bias_comp_wrong_node | the bias loop's compensation MIM on the follower's output | bias_stability |
| divider_tap_slip | the 2.80 V comparator on the divider's 2.85 V tap (top level) | top_decisions |
| logic_decode_slip | seg_ctrl's 2.80 V row decoded as two segments | logic_bench |
| layout_missing_strap | segment 4's output strap left out of the drawn core | LVS of signoff/pump_core.toml |

The efficiency row is missed after six recorded attempts (doc/design-notes.md, "Power
at 100 uA" and "Pump rate that follows the rail"). At tt it is 42.8 % at 100 uA (IDD
366.3 uA) and 14.6 % at 10 uA (IDD 110.4 uA) in this run, with one side pumping once a
clock period above 2.75 V; before that rate it was 37.9 % and 12.0 % (commit 70af37b,
`make efficiency`). For scale, a plain cross-coupled doubler with the same two 50 pF
MIMs, clock and plate parasitics, followed by an ideal LDO to 2.8 V, reaches 64.5 % at
100 uA and 24.5 % at 10 uA at tt (architecture, "Budgets"). Each pumping phase still
pays about 3.9 pC from VDD beyond twice its net charge at code 1000 (`pump_phase` at tt:
lift, the MN boost, the chains and the MP gate coupling).

The drawn core's own sign-off is `signoff run signoff/pump_core.toml` (kind analog): zero
DRC errors, an LVS match, the row core_charge (net charge a pumping phase at code 1100,
the core alone with clkgen's window widths, at least 5.9 pC: 6.27 pC at ss_cold), the area goal
(119,030 um2, at most 120,000) and the planted layout fault (segment 4's output strap left
out, caught by LVS), from the same `.ci/run`: SIGNOFF PASS. The datasheet's section 9 shows
the layout.

## 2. Set-up

Two commands do all the set-up, from a clone on a machine of the project's kind
(ngspice, Icarus, Yosys, OpenROAD with its flow scripts, Magic, Netgen, KLayout and the
`signoff` command installed, the sky130A kit under $PDK_ROOT):

    make sim     # the main job: the whole IP at typical, 100 uA and 10 uA
    make test    # the tests: the project's own tests, then signoff on each configuration

`make` alone builds what the simulations use: seg_ctrl synthesised by Yosys into
build/seg_ctrl.spice, and the drawn pump core in build/layout/. `.ci/run` installs the
Debian packages the scripts use (make, patch, python3-pytest, python3-numpy,
python3-matplotlib) and runs `make test` with an empty HOME. Other targets are
`make model` (the model bench at tt), `make logic`, `make flow`, `make layout`,
`make plots` and `make efficiency` (the datasheet's curves), `make box` (the crossings,
BOX_LANES runs at a time, two by default), `make box-ip` (its whole-IP leg), `make f6`
(the review's load sweep) and `make f4` (the 2.85 V trip 20 mV high, on a copy).

The project needs the sign-off command `signoff` (read `signoff help`). `make test` runs
`signoff run` on each configuration in signoff/: codalift.toml (kind models, the whole
IP's rows, the model, the logic and its flow) and pump_core.toml (kind analog, the drawn
core). The last line of each run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI
prints. Nothing is released while a row is open.

## 3. CPU time

The table lists ngspice's analysis time by bench in the sign-off run of codalift.toml
inside `.ci/run` in a fresh clone of commit b2bb549 on 2026-12-25 (8 cores, eight runs at
a time; scripts/cpu_table.py made the table from that run's logs). For its first hour up
to six other simulations (the box's whole-IP leg and the F6 sweep) shared the machine,
and a run's analysis time counts the time it waits when runs outnumber cores, so every
figure here is longer than on a quiet machine (regulate took 470 to 905 s a run in the
quiet run of commit 5497136, 1,145 to 2,109 s here).

| Bench | Runs | Seconds a run | CPU-minutes |
|---|---|---|---|
| regulate | 7 | 1,145 to 2,109 | 179.4 |
| startup | 3 | 3,354 to 3,504 | 171.3 |
| model | 3 | 2,213 to 2,333 | 114.0 |
| loadstep | 3 | 2,064 to 2,410 | 113.0 |
| thresholds | 90 | 31 to 93 | 71.6 |
| pump_phase | 3 | 1,143 to 1,179 | 58.0 |
| seg_charge | 30 | 25 to 45 | 17.7 |
| top_sensing | 3 | 316 to 387 | 17.5 |
| pump_release | 3 | 286 to 296 | 14.6 |
| fault bias_comp_wrong_node (bias_loop) | 3 | no analysis time printed | |
| fault divider_tap_slip (top_sensing) | 2 | no analysis time printed | |
| fault logic_decode_slip (logic) | 1 | no analysis time printed | |
| bias_loop | 3 | no analysis time printed | |
| flow | 1 | no analysis time printed | |
| logic | 1 | no analysis time printed | |
| all | 156 | | 757.3 |

The whole `.ci/run` took 111.6 minutes and 616.0 CPU-minutes (user 614.4, system 1.6, of the
process tree), and exited 2: codalift SIGNOFF FAIL on review_f2_precharge alone, which the
signoff/pending now lists; pump_core SIGNOFF PASS. The quiet run of commit 5497136 took 47.1 minutes and 319.3 CPU-minutes
(analysis time 329.7 CPU-minutes); the run of commit 70af37b, on a machine shared the
same way, took 130.0 minutes and 549.5 CPU-minutes (user 548.0, system 1.5). The plan's
budget is 40 minutes and 180 CPU-minutes, the longest run at most 30 minutes: CI is over
it, and signoff/pending lists it (ci_cpu_budget). The segment-charge bench adds 30
samples at tt in this run (17.7 CPU-minutes at 25 to 45 s a run); with its rows now at
every corner it makes 90 runs, 38 to 68 CPU-minutes at those times, against the design
notes' plan of 30 to 60. The design
notes ("CI time") hold the settings tried and each lever weighed with the figures it
moved.

## 4. Crossings

The specification's crossings beyond CI run by `make box` (box/box.toml, box/run.sh):
each block's shortest bench (pump_phase, pump_release, thresholds without mismatch,
sa_decision, warmup_trip, bias_loop, seg_logic, clk_timing) at ff 85 C 1.62 V, ss 85 C
1.62 V, ss with resistors and capacitors low, ff with them high, and ff -20 C 1.98 V with
them low, with the pump core extracted from its drawn layout. Its last run,
`BOX_LANES=5 make box` on the circuit of commit 05c80d8 (build/box/box.md), made 40 runs
(95 CPU-minutes of analysis time, with up to ten other simulations sharing the machine)
with none failed; eleven row verdicts were misses, listed in the table below.

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| all five | pump_phase qrev_pc (R2) | 0.22 to 0.46 pC | at most 0.1 pC |
| ff 85 C 1.62 V; ss 85 C 1.62 V; ss, passives low | pump_phase t_precharge_mv (F2) | 36.4; 85.2; 59.7 mV | at most 30 mV |
| ss, 85 C, 1.62 V | pump_phase q2_pc (F6 floor) | 2.97 pC | at least 3.2 pC |
| ss 85 C 1.62 V; ss, passives low | pump_release vh_err_mv | -110.2; -389.8 mV | at least -100 mV |

The closest met figures there were the StrongARM decision time, 2.94 ns at ss, 85 C,
1.62 V (limit 3 ns), CK2 to the slowest enable in seg_logic, 1.10 ns at ss with passives
low (limit 1.5 ns, on the loads the whole IP gives), and VH's worst error while pumping.
The shifter's turn-off took 3.11 ns at ss, 85 C, 1.62 V, over the plan's 3 ns, a figure
no row judges (signoff/pending, box_q2_ss_hot). At ff, -20 C, 1.98 V one segment gives
2.74 pC a phase, over the plan's 2.4 pC ceiling, which the box judges at the hot fast
crossings only.

The crossings' whole-IP leg runs by `make box-ip` (build/box_ip/box.md): regulate at 10
and 100 uA at the box's five crossings, the fastest logic of the range (ff, -20 C,
1.98 V, passives low) among them, on the extracted core with exact copies merged. Its
last whole run, on commit 70af37b (`BOX_LANES=5 make box-ip`, 10 runs, other
simulations sharing the machine), met every row of the leg; the table gives its figures
(efficiency is that of each crossing's own supply and temperature).

| Crossing | Load | Rail min / max (V) | Ripple (mV) | stray_flips | CK2 to slowest flop (ns) | Least enable lead (ns) | Efficiency (%) |
|---|---|---|---|---|---|---|---|
| ff 85 C 1.62 V | 10 uA | 2.844 / 2.870 | 25.9 | 0 | 0.60 | 3.14 | 12.9 |
| ff 85 C 1.62 V | 100 uA | 2.794 / 2.821 | 27.1 | 0 | 0.60 | 3.13 | 39.7 |
| ss 85 C 1.62 V | 10 uA | 2.846 / 2.857 | 11.5 | 0 | 1.05 | 5.15 | 13.3 |
| ss 85 C 1.62 V | 100 uA | 2.785 / 2.813 | 27.2 | 0 | 1.05 | 5.10 | 41.8 |
| ss, passives low | 10 uA | 2.845 / 2.865 | 19.7 | 0 | 1.11 | 3.05 | 14.5 |
| ss, passives low | 100 uA | 2.793 / 2.823 | 29.3 | 0 | 1.11 | 3.05 | 42.6 |
| ff, passives high | 10 uA | 2.846 / 2.866 | 20.0 | 0 | 0.49 | 4.55 | 9.4 |
| ff, passives high | 100 uA | 2.794 / 2.827 | 32.7 | 0 | 0.49 | 4.62 | 32.3 |
| ff -20 C 1.98 V, passives low | 10 uA | 2.846 / 2.877 | 31.1 | 0 | 0.52 | 2.75 | 10.1 |
| ff -20 C 1.98 V, passives low | 100 uA | 2.828 / 2.856 | 28.6 | 0 | 0.52 | 2.62 | 35.7 |

On the circuit of this commit (the pump rate of design review D2, the matched bias, the
boost after a pumping window, the CK2 driver for seven flops) the leg ran two of its ten
runs before it was stopped to give CI the machine: regulate at 10 uA at ff 85 C 1.62 V
(rail 2.843 / 2.860 V, ripple 17.6 mV, stray_flips 0, least enable lead 3.21 ns) and at
ss 85 C 1.62 V (2.845 / 2.856 V, 11.6 mV, stray_flips 0, 5.28 ns). The other eight are
not run; signoff/pending lists them (box_ip_rate). The leg is recorded, not run in CI.

The review's F6 sweep runs by `make f6` (regulate at 90, 100 and 110 uA at ss_cold and
ff_hot, on the extracted core). On commit 27c48cd (the pump rate and the matched bias,
before the CK2 driver was enlarged) its ss_cold half gave the figures below: the rail
stays above the 2.75 V trip with the thresholds' measured spread (at most +7.0 mV), the
ripple is 30 to 33 mV (75 and 78 mV at 100 and 110 uA before the new rate). Its ff_hot
half was stopped to give CI the machine, and is not run (signoff/pending,
review_f6_ss_cold).

| Corner | Load | Mean rail | Lowest | Ripple | Segments a window (mean) |
|---|---|---|---|---|---|
| ss_cold | 90 uA | 2.795 V | 2.780 V | 30.2 mV | 0.72 |
| ss_cold | 100 uA | 2.792 V | 2.776 V | 32.2 mV | 0.79 |
| ss_cold | 110 uA | 2.789 V | 2.772 V | 33.2 mV | 0.85 |

F4's case runs by `make f4`: the divider's 2.85 V tap moved on a copy so that its
comparator trips at 2.869 V, regulate at ff_hot and 10 uA. On commit 27c48cd the rail's
highest value was 2.8868 V (limit 2.90 V), ripple 22.9 mV, stray_flips 0.

## 5. Files

The project's files are laid out as follows.

| Path | What |
|---|---|
| ip/ | one block a file, hand-written SPICE on kit devices: codalift (top), pump_core, clkgen, divider, strongarm, warmup, bias |
| rtl/seg_ctrl.sv | the segment control; scripts/build_seg_ctrl.sh and scripts/seg_ctrl_spice.py make build/seg_ctrl.spice from it |
| model/codalift_rail.sv | the real-number rail model |
| layout/ | pump_core.tcl and lib.tcl: the pump core drawn in Magic Tcl |
| benches/ | plain ngspice decks for the rows and the blocks; benches/model/ (the model's characterisation deck and testbench), benches/logic/ (seg_ctrl's testbench and reset test) |
| flow/ | seg_ctrl through the stock OpenROAD flow: config.mk, seg_ctrl.sdc, run.sh and its Tcl |
| signoff/ | codalift.toml, pump_core.toml, the locked limits' copy, and pending |
| box/ | the crossings' configuration and runner (`make box`) |
| scripts/ | the main job, the model and logic bench commands, the stray-flip count, the CPU table, the plots and sweeps, F4's case, the layout picture |
| tests/ | tests of the project's scripts; tests/cases/ their inputs and F4's case patch; tests/faults/ the planted faults |
| doc/ | datasheet.md, design_review.rst (the review's cases), design-notes.md (failures met, with cause and fix), circuit-notes.md (the reasoning behind each block and bench), plots/ |

## 6. Open items

signoff/pending lists every row that is missed: the efficiency at typical, three of the
review's rows (precharge level at ss_cold, reverse charge, VH at release), the review's
F6 case at ss_cold (swept before the whole-IP decks' tolerance was tightened, not yet run
again), the misses of `make box` on the extracted core, and the CI time over the plan's
budget.
