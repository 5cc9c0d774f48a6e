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

## Results

Figures from `signoff run signoff/codalift.toml` (through `.ci/run`, verdict SIGNOFF
OPEN) on 2026-12-23, on transistors, every
block as its schematic (nothing is drawn yet, so the rows marked "extracted core" run on
the schematic with estimated wire and plate loads). Worst value over the corners tt
(1.80 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C), and for the
thresholds over 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Figure (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: mean rail at 100 uA | 2.70..2.90 V | 2.800 V | tt | schematic | met |
| function: mean rail at 100 uA | 2.70..2.90 V | 2.795..2.809 V | ss_cold..ff_hot | schematic | met |
| settled_min at 10 and 100 uA | >= 2.70 V | 2.777 V | ss_cold, 100 uA | schematic (extracted core not drawn) | met on the schematic |
| settled_max at 10 and 100 uA | <= 2.90 V | 2.867 V | ff_hot, 10 uA | schematic (extracted core not drawn) | met on the schematic |
| ripple at 10 and 100 uA | <= 80 mV | 41.5 mV | ff_hot, 100 uA | schematic (extracted core not drawn) | met on the schematic |
| ripple_light_stretch at 10 uA | <= 40 mV | 25.8 mV | ff_hot | schematic | met (stretch) |
| startup_time | <= 6 us | 0.468 us (tt 0.361, ff_hot 0.302) | ss_cold | schematic | met |
| loadstep_min | >= 2.65 V | 2.777 V | ss_cold | schematic (extracted core not drawn) | met on the schematic |
| loadstep_max | <= 2.95 V | 2.866 V | ff_hot | schematic (extracted core not drawn) | met on the schematic |
| threshold_275 error | +-20 mV | -6.0..+4.0 mV | 90 samples | schematic | met |
| threshold_280 error | +-20 mV | -7.0..+4.0 mV | 90 samples | schematic | met |
| threshold_285 error | +-20 mV | -11.0..+6.0 mV | 90 samples | schematic | met |
| threshold_order: smallest gap | > 0 mV | 41.0 mV | tt | schematic | met |
| noload_current | <= 170 uA | 83.7 uA | tt | schematic | met |
| efficiency at 100 uA | >= 45 % | 32.3 % (IDD 486 uA) | tt | schematic | missed: pending |
| efficiency_stretch | >= 55 % | 32.3 % | tt | schematic | missed (stretch) |
| model_agreement | +-20 mV | not measured | | | pending: the model is not built |
| logic_bench, logic_reset | 0 | not measured | | | pending: not built |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0 ns, 0 | not measured | | | pending: not built |

At typical the segment count follows the rail as the technique says (`make sim`,
regulate at tt, window 1.5..4.5 us; each decision paired with the rail at the strobe
that made it; spec is the count the specification gives for that bracket):

    tt, 100 uA (119 decisions)            tt, 10 uA (119 decisions)
    rail bracket   spec  n=0 n=1 n=2 n=4   rail bracket   spec  n=0 n=1 n=2 n=4
    below 2.75 V      4    0   0   0   0   below 2.75 V      4    0   0   0   0
    2.75..2.80 V      2    0   0  35   0   2.75..2.80 V      2    0   0   0   0
    2.80..2.85 V      1    0  80   4   0   2.80..2.85 V      1    0  25   0   0
    above 2.85 V      0    0   0   0   0   above 2.85 V      0   94   0   0   0

These counts come from the `make sim` trace made with the clock fix in place and before
the whole-IP decks moved to gear integration (scripts/segcount.py on the regulate deck
at tt, same circuit); at steady state the rail stays above 2.75 V, so the four-segment
bracket shows only in start-up and load steps. Plots: docs/plots/segcount_tt_100u.png
and segcount_tt_10u.png (made by scripts/segcount.py --png from that trace).

CPU time of each bench (F9), ngspice's analysis time, one thread a run, from the
`.ci/run` of 2026-12-23 in a fresh clone on this 8-core machine: regulate 434..531 s a
run (7 runs, 57 CPU-minutes), loadstep 416..511 s (3 runs, 23), startup 1065..1233 s
(3 runs, 58), thresholds 28..46 s a sample (90 runs, 50). In all 188 CPU-minutes, over
the plan's 100 (pending as ci_cpu_budget); the whole `.ci/run` took about 31 minutes.
The whole-IP decks integrate with gear, about twice the cost of the trapezoidal rule,
since the latter's ringing flipped the kit flops (docs/design-notes.md).

## Set-up

Two commands do all the set-up, from a clone on a machine of the project's kind
(ngspice, Yosys, Icarus and the `signoff` command installed, the sky130A kit under
$PDK_ROOT):

    make sim     # the main job: the whole IP at typical, 100 uA and 10 uA
    make test    # the tests: the project's own tests, then signoff on each configuration

`make` alone builds what the simulations use (seg_ctrl synthesised by Yosys into
build/seg_ctrl.spice). `.ci/run` installs the Debian packages the scripts import
(python3-pytest, python3-numpy, python3-matplotlib) and runs `make test` with an
empty HOME.

The project needs the sign-off command `signoff` (read `signoff help`); `make test`
runs `signoff run` on each configuration in signoff/. Its last line is the verdict,
and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which CI prints. Nothing is released while a row is open.

## Layout of the project

| Path | What |
|---|---|
| ip/ | one block a file, hand-written SPICE on kit devices: codalift (top), pump_core, clkgen, divider, strongarm, warmup, bias |
| rtl/seg_ctrl.sv | the segment control; scripts/build_seg_ctrl.sh and scripts/seg_ctrl_spice.py make build/seg_ctrl.spice from it |
| benches/ | plain ngspice decks: the locked rows' regulate, startup, loadstep, thresholds; the blocks' pump_phase, pump_release, clk_timing, sa_decision, warmup_trip, seg_logic |
| signoff/ | codalift.toml (kind models), the locked limits' copy, and pending |
| scripts/segcount.py | the segment count against the rail, from a transient (the main job prints it) |
| tests/ | tests of the project's scripts |
| docs/ | review.md (the findings F1..F10 and their runs), design-notes.md (failures met, with cause and fix) |
| doc/design_review.rst | the second review's cases and what became of them |

## What is not built yet

The pump core's layout (the rows marked "extracted core" run on the schematic, with
estimated wire and plate loads, until it is drawn), the real-number rail model, the
logic bench and reset test, the OpenROAD flow of seg_ctrl, the datasheet and the four
planted faults. Each stands in signoff/pending with the locked rows it leaves
unmeasured.
