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
a fresh clone of commit 838d8af on this machine on 2026-12-26 (`signoff run
signoff/codalift.toml`). Every block is transistors; the pump core is its drawn layout's
C extraction with exact parallel copies merged, the divider, the StrongARMs and the
warm-up detector their drawn layouts' C extractions ("extracted"), seg_ctrl its kit
cells' layout extractions, clkgen and bias their schematics.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, function: mean rail at 100 uA | 2.70 to 2.90 V | 2.791 to 2.805 V | ss_cold, ff_hot | extracted | met |
| settled_min at 10 and 100 uA | at least 2.70 V | 2.774 V | ss_cold, 100 uA | extracted | met |
| settled_max at 10 and 100 uA | at most 2.90 V | 2.868 V | ff_hot, 10 uA | extracted | met |
| ripple at 10 and 100 uA | at most 80 mV | 42.7 mV | ff_hot, 100 uA | extracted | met |
| ripple_light_stretch at 10 uA | at most 40 mV | 22.9 mV | ff_hot | extracted | met (stretch) |
| startup_time | at most 6 us | 0.023 us | ss_cold | extracted | met |
| loadstep_min, loadstep_max | 2.65 to 2.95 V | 2.773 to 2.869 V | ss_cold, ff_hot | extracted | met |
| threshold_275, _280, _285: error, rising and falling trips | within 20 mV | -10.7 to +10.7 mV | ss_cold, tt | extracted | met |
| threshold_order: smallest gap, either direction | above 0 | 39.0 mV | ss_cold | extracted | met |
| noload_current | at most 170 uA | 94.5 uA | tt | extracted | met |
| efficiency at 100 uA | at least 45 % | 41.5 % (IDD 378.4 uA) | tt | extracted | missed: pending |
| efficiency_stretch | at least 55 % | 41.5 % | tt | extracted | missed (stretch) |
| bias_stability: phase margin | at least 60 deg | 65.2 deg | ss_cold | schematic | met |
| model_agreement: model minus transistors | within 20 mV | -2.3 mV | ss_cold | model against extracted | met |
| logic_bench: failed checks | 0 | 0 | | RTL (Icarus) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | RTL (Icarus) | met |
| flow_setup_slack | at least 0 ns | 0.072 ns | ss_n40C_1v60 | routed (OpenROAD) | met |
| flow_hold_slack | at least 0 ns | 0.230 ns | ff_n40C_1v95 | routed (OpenROAD) | met |
| flow_violations | 0 | 0 | | routed (OpenROAD) | met |

The project's own rows hold the review's findings (doc/design_review.rst) on the
extracted core at every corner, the segment charge under mismatch, the flops' numerics
and the enables' timing in every whole-IP run, and the comparators' decisions in the
whole IP, in the same run; the segment-charge rows ran 30 samples at each corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| review_f1_reverse_close | at most 0.1 pC | 0.025 pC | ss_cold | met |
| review_f1_pulldown_delay | at least 1 ns | 1.81 ns | ff_hot | met |
| review_f2_precharge | at most 30 mV | 22.3 mV (tt 17.3, ff_hot 14.6) | ss_cold | met |
| review_f10_pulldown | at most 2 % | 0.80 % | ss_cold | met |
| review_r2_reverse | at most 0.1 pC | 0.036 pC | ss_cold | met |
| review_vh_release | at least -100 mV | -79.6 mV | ss_cold | met |
| review_vh_pumping | at least -100 mV | -24.1 mV | ff_hot | met |
| review_d1_vh_draw | at most 0.15 pC | 0.072 pC | tt | met |
| seg_charge_two: code 1100, 30 samples a corner | at least 5.9 pC | 5.97 pC | ss_cold | met |
| seg_charge_one: code 1000, 30 samples a corner | at most 4.9 pC | 4.85 pC | ff_hot | met |
| stray_flips_regulate, _noload, _startup, _loadstep, _model, _top_sensing: seg_ctrl flop changes away from a CK2 edge | at most 0 | 0 in each whole-IP run | every run | met |
| en_lead_regulate, _startup, _loadstep: least time from an EN or HOLD change to the next window's opening | at least 0.5 ns | 2.77 ns | ff_hot, loadstep | met |
| top_decisions: comparator bits read wrong at 2.775, 2.825, 2.875 V | at most 0 | 0 | every corner | met |

The five planted faults, each a patch that signoff applies to a copy, were caught in the
same runs. The table gives the row that caught each one.

| Fault | Slip | Caught by |
|---|---|---|
| bias_comp_wrong_node | the bias loop's compensation MIM on the follower's output | bias_stability |
| divider_tap_slip | the 2.80 V comparator on the divider's 2.85 V tap (top level) | top_decisions |
| logic_decode_slip | seg_ctrl's 2.80 V row decoded as two segments | logic_bench |
| layout_missing_strap | segment 4's output strap left out of the drawn core | LVS of signoff/pump_core.toml |
| strongarm_open_dn | the StrongARM's dn drop stopped at the pair's strip | LVS of signoff/strongarm.toml |

The efficiency row is missed after six recorded attempts (doc/design-notes.md, "Power
at 100 uA" and "Pump rate that follows the rail"). At tt it is 41.5 % at 100 uA (IDD
378.4 uA) and 12.8 % at 10 uA (IDD 125.4 uA) in this run; it was 41.8 % and 13.1 % in
the sign-off run of commit 1ebcbc3, before the StrongARMs' stronger tail and latch
(design notes, "Thresholds on a falling rail"). It was 42.8 % and 14.6 % in the
sign-off run of commit b2bb549, before the segments' mirror diodes moved into the core
(8.6 uA of no-load current against the shared diode's 2.3 uA) and before the sensing
blocks were simulated from their drawn layouts; before the pump rate of design review D2
it was 37.9 % and 12.0 % (commit 70af37b, `make efficiency`). For scale, a plain
cross-coupled doubler with the same two 50 pF MIMs, clock and plate parasitics, followed
by an ideal LDO to 2.8 V, reaches 64.5 % at 100 uA and 24.5 % at 10 uA at tt
(architecture, "Budgets"). Each pumping phase still pays about 4 pC from VDD beyond
twice its net charge at code 1000 (`pump_phase` at tt: lift, the MN boost, the chains
and the MP gate coupling).

Each drawn block has its own configuration of kind analog, run in the same `.ci/run`:
zero DRC errors and an LVS match in each. pump_core: the row core_charge (net charge a
pumping phase at code 1100, the core alone with clkgen's window widths and the bias's
4.3 uA a side, at least 5.9 pC: 6.85 pC at ss_cold), the area goal (119,728 um2, at most
120,000) and its planted layout fault: SIGNOFF PASS. divider: tap_280_ratio 0.09 mV at
every corner (within 4 mV), 53,806 um2: PASS. strongarm: sa_decision_time 1.41 / 2.06 /
1.18 ns at tt / ss_cold / ff_hot (at most 3 ns), 1,667 um2, its planted layout fault
caught: PASS. thresholds_hot.toml (kind models): hot_threshold_275, _280, _285 within
-12.5 to +12.4 mV over both trips and 30 samples each at 85 C, 1.62 V with typical and
slow transistors, hot_threshold_order at least 37.6 mV: PASS. warmup: warm_trip_rise 1.519 / 1.517 / 1.516 V
(1.46 to 1.54 V), 10,767 um2: PASS. The datasheet's section 9 shows the layouts.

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
IP's rows, the model, the logic and its flow), thresholds_hot.toml (kind models, the
thresholds at 85 C and 1.62 V with typical and slow transistors) and pump_core.toml,
divider.toml, strongarm.toml and warmup.toml (kind analog, the drawn blocks). The last line of each run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI
prints. Nothing is released while a row is open.

## 3. CPU time

The table lists ngspice's analysis time by bench in the sign-off run of codalift.toml
inside `.ci/run` in a fresh clone of commit 9420739 on 2026-12-26 (8 cores, eight runs at
a time, with one other simulation at a time, the box's sensing runs at lower priority,
for its first 16 minutes; scripts/cpu_table.py made the table from
that run's logs). Its circuit and figures are those of section 1's run (commit 838d8af,
the same decks but for the thresholds deck's line that prints its analysis time).

| Bench | Runs | Seconds a run | CPU-minutes |
|---|---|---|---|
| thresholds | 90 | 45 to 70 | 77.8 |
| model | 3 | 1,253 to 1,354 | 65.6 |
| regulate | 7 | 383 to 648 | 59.9 |
| startup | 3 | 976 to 1,124 | 52.5 |
| pump_phase | 3 | 730 to 775 | 37.8 |
| seg_charge | 90 | 18 to 35 | 35.6 |
| loadstep | 3 | 662 to 762 | 35.0 |
| pump_release | 3 | 240 to 258 | 12.5 |
| top_sensing | 3 | 127 to 153 | 6.8 |
| fault divider_tap_slip (top_sensing) | 3 | 106 to 162 | 6.5 |
| fault bias_comp_wrong_node (bias_loop) | 3 | no analysis time printed | |
| fault logic_decode_slip (logic) | 1 | no analysis time printed | |
| bias_loop | 3 | no analysis time printed | |
| flow | 1 | no analysis time printed | |
| logic | 1 | no analysis time printed | |
| all | 217 | | 390.0 |

The whole `.ci/run` took 66.2 minutes and 434.9 CPU-minutes (user 432.7, system 2.2, of
the process tree), and exited 0: codalift SIGNOFF OPEN (the efficiency row, pending),
divider, pump_core, strongarm, thresholds_hot and warmup SIGNOFF PASS. thresholds_hot.toml's
60 runs took 49.4 CPU-minutes of analysis, the drawn blocks' own configurations 21.3,
nearly all of it pump_core's core_phase. The run of commit 999e116, with the thresholds
bench ramped both ways at reltol 1e-4 (about 150 s a run) and without the levers below,
did not finish within CI's 120 minutes on the CI machine, where the run of commit
c6d7d2f (456.9 CPU-minutes here) had taken 6,945 s. The levers (design notes, "CI
time"): the thresholds bench strobes its comparators through a copy of clkgen's last
stage once it has read clkgen's timing (45 to 70 s a run), and the whole-IP and
thresholds decks run KLU and bypass. This run's CPU is about that of the run that took
6,945 s there, so CI's margin on its 120 minutes stays small. The plan's budget is 40
minutes and 180 CPU-minutes, the longest run at most 30 minutes (here the model bench's,
up to 22.6 minutes of analysis): CI is over it, and signoff/pending lists it
(ci_cpu_budget). The design notes ("CI time") hold the settings tried and each lever
weighed with the figures it moved.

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

The sensing part of the box, `BOX_BENCHES="thresholds sa_decision" BOX_LANES=1 bash
box/run.sh` on commit 9420739 (build/box_sense/box.md: 10 runs, none failed, no row
missed), gave every trip without mismatch, rising and falling, within -1.8 to +0.2 mV of
nominal at the five crossings and a StrongARM decision time of at most 2.42 ns (ss,
85 C, 1.62 V), against 2.94 ns there in the run above.

The crossings' whole-IP leg runs by `make box-ip` (build/box_ip/box.md): regulate at 10
and 100 uA at the box's five crossings, the fastest logic of the range (ff, -20 C,
1.98 V, passives low) among them, on the extracted core with exact copies merged and the
drawn sensing extracted. Its last run, `BOX_LANES=3 make box-ip` on commit 838d8af (the
whole-IP decks with KLU and bypass; 10 runs, with the fresh-clone CI run and other
simulations sharing the machine), gave the figures below (efficiency is that of each
crossing's own supply and temperature). At ff with passives high, seg_ctrl's flops
changed state away from a CK2 edge, 12 times at 10 uA and 7 at 100 uA, each 4.0 to
4.7 ns after CK2 rose (pump_q, EN1, HOLD and hold_q1), and at 10 uA the least enable
lead was 0.46 ns against the rows' 0.5 ns. The same crossing at 10 uA without KLU and
bypass gave 16 such changes, with KLU alone 19, and at a charge tolerance of 1e-17 C 4,
so they come with the circuit or the deck's time step and not with the solver options;
on commit 3fca925 (the sensing as schematics) that crossing had none at 10 uA and 2 at
100 uA. Not traced (signoff/pending, box_ip_flips); there the box's rows ip_stray_flips
(both loads) and ip_en_lead (10 uA) miss, and that crossing's figures do not count.

| Crossing | Load | Rail min / max (V) | Ripple (mV) | stray_flips | CK2 to slowest flop (ns) | Least enable lead (ns) | Efficiency (%) |
|---|---|---|---|---|---|---|---|
| ff 85 C 1.62 V | 10 uA | 2.845 / 2.862 | 16.7 | 0 | 0.57 | 3.19 | 13.6 |
| ff 85 C 1.62 V | 100 uA | 2.781 / 2.810 | 29.5 | 0 | 0.57 | 3.19 | 44.5 |
| ss 85 C 1.62 V | 10 uA | 2.845 / 2.857 | 11.7 | 0 | 1.00 | 5.29 | 14.3 |
| ss 85 C 1.62 V | 100 uA | 2.771 / 2.801 | 30.0 | 0 | 1.00 | 5.30 | 46.5 |
| ss, passives low | 10 uA | 2.845 / 2.862 | 16.9 | 0 | 1.06 | 3.23 | 14.4 |
| ss, passives low | 100 uA | 2.778 / 2.810 | 32.0 | 0 | 1.06 | 3.24 | 46.8 |
| ff, passives high | 10 uA | 2.845 / 2.881 | 36.3 | 12 | 0.43 | 0.46 | 9.8 |
| ff, passives high | 100 uA | 2.779 / 2.834 | 54.8 | 7 | 0.43 | 4.45 | 35.1 |
| ff -20 C 1.98 V, passives low | 10 uA | 2.844 / 2.872 | 28.0 | 0 | 0.45 | 2.83 | 10.4 |
| ff -20 C 1.98 V, passives low | 100 uA | 2.819 / 2.850 | 30.7 | 0 | 0.45 | 2.82 | 36.6 |

The review's F6 sweep runs by `make f6` (regulate at 90, 100 and 110 uA at ss_cold and
ff_hot, on the extracted core). On commit 3fca925 (with the sensing as schematics, the
machine shared with the fresh-clone CI run) it gave the figures below, stray_flips 0 in
all six runs: the rail stays above the 2.75 V trip by at least 20 mV, more than the
thresholds' measured spread (at most +7.0 mV), so no 2.75 V trip at either corner. The
make target exits 1 because each run also prints the missed efficiency rows.

| Corner | Load | Mean rail | Lowest | Ripple | Segments a window (mean) |
|---|---|---|---|---|---|
| ss_cold | 90 uA | 2.795 V | 2.778 V | 31.6 mV | 0.73 |
| ss_cold | 100 uA | 2.792 V | 2.777 V | 30.6 mV | 0.80 |
| ss_cold | 110 uA | 2.788 V | 2.770 V | 34.6 mV | 0.88 |
| ff_hot | 90 uA | 2.807 V | 2.787 V | 43.3 mV | 0.53 |
| ff_hot | 100 uA | 2.804 V | 2.783 V | 44.0 mV | 0.56 |
| ff_hot | 110 uA | 2.802 V | 2.780 V | 45.2 mV | 0.61 |

F4's case runs by `make f4`: on a copy, the divider's schematic with its 2.85 V tap
moved to the ratio of 2.87 V, simulated in place of the drawn divider, regulate at
ff_hot and 10 uA. On commit 1ebcbc3 the 2.85 V comparator tripped at 2.866 V at tt
(the 2.75 and 2.80 V taps -3.0 and -3.9 mV from nominal in the same run), and the
rail's highest value was 2.8802 V (limit 2.90 V), ripple 23.4 mV, stray_flips 0.

## 5. Files

The project's files are laid out as follows.

| Path | What |
|---|---|
| ip/ | one block a file, hand-written SPICE on kit devices: codalift (top), pump_core, clkgen, divider, strongarm, warmup, bias |
| rtl/seg_ctrl.sv | the segment control; scripts/build_seg_ctrl.sh and scripts/seg_ctrl_spice.py make build/seg_ctrl.spice from it |
| model/codalift_rail.sv | the real-number rail model |
| layout/ | the drawn blocks in Magic Tcl: pump_core.tcl (on lib.tcl's paint, via and device helpers), divider.tcl, strongarm.tcl and warmup.tcl (on strip.tcl's strips) |
| benches/ | plain ngspice decks for the rows and the blocks; benches/model/ (the model's characterisation deck and testbench), benches/logic/ (seg_ctrl's testbench and reset test) |
| flow/ | seg_ctrl through the stock OpenROAD flow: config.mk, seg_ctrl.sdc, run.sh and its Tcl |
| signoff/ | codalift.toml; thresholds_hot.toml (the thresholds at 85 C, 1.62 V); pump_core.toml, divider.toml, strongarm.toml and warmup.toml for the drawn blocks; the locked limits' copy; pending |
| box/ | the crossings' configuration and runner (`make box`) |
| scripts/ | the main job, the model and logic bench commands, the stray-flip count, the CPU table, the plots and sweeps, F4's case, the layout picture |
| tests/ | tests of the project's scripts; tests/cases/ their inputs and F4's case patch; tests/faults/ the planted faults |
| doc/ | datasheet.md, design_review.rst (the review's cases), design-notes.md (failures met, with cause and fix), circuit-notes.md (the reasoning behind each block and bench), plots/ |

## 6. Open items

signoff/pending lists every row that is missed and every part not yet built: the
efficiency at typical, the parts of the pump core's floorplan not yet drawn by hand and
its pull-down's metal2 stubs at the peak plate current, the layout scripts' shared strip
procedure, the misses of `make box` on the extracted core, the flop changes away from
CK2 in the box's whole-IP leg at ff with passives high, and the CI time over the plan's
budget.
