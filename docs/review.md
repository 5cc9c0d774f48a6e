# Codalift review table

The findings F1..F10 of "Design review of the Codalift plan" (one round, held on the
first plan before any circuit existed), each with the bench, row or test that shows it
and its status on the schematic today. Figures name their bench and corner; every one
comes from `signoff sim signoff/codalift.toml BENCH --corner C` on the schematic (no
block is drawn yet), unless a row says it comes from the whole sign-off run
(`signoff run signoff/codalift.toml`, recorded in the README).

| # | Finding | Bench, row or test | Figure today (tt / ss_cold / ff_hot) | Status |
|---|---|---|---|---|
| F1 | Pass switch still on when its bottom plate is pulled down | `pump_phase`: reverse charge after MP is off (`qrev_close_pc`, limit 0.1 pC), MP-off to pull-down (`mpoff_pd_ns`, limit >= 1 ns) | 0.012 / 0.013 / 0.010 pC; 2.76 / 4.29 / 2.21 ns | fixed: `regulate` holds 2.777..2.867 V at every corner and load (sign-off run) |
| F2 | Precharge switches cannot bring T back to VDD | `pump_phase`: VDD - T at the window's opening (`t_precharge_mv`, rule <= 30 mV); B's peak headroom to VDD | 7.8 / 12.1 / 6.9 mV; 613 / 292 / 931 mV | fixed: `regulate` at ss_cold holds 2.777..2.810 V at 100 uA and `startup` settles in 0.468 us (sign-off run) |
| F3 | Comparator kickback unbalanced | `thresholds`, 30 fixed-seed samples at each corner: means of the three errors | means -0.9 / -0.1 / -0.6 mV at tt, -1.1 / -0.3 / -0.6 mV at ss_cold; all samples within +-9 mV at every corner | fixed |
| F4 | Loop latency breaks the overshoot allowance | project run: `regulate` at ff_hot, 10 uA, with VREF raised by 0.71 % (1.208571 V) to move the trips by +20 mV (`signoff sim signoff/codalift.toml regulate --corner ff_hot --at iload=10u --at vref=1.208571`) | rail_max 2.887 V (limit 2.90), mean 2.876 V, ripple 26 mV | fixed |
| F5 | The "none" state still pumps | `pump_phase` with EN = 0000 (`q0_pc`); `regulate` at 0 uA (row noload_current) | -0.04 / -0.02 / -0.07 pC (no charge through MP); no-load IDD 83.7 uA at tt (sign-off run) | fixed |
| F6 | At 100 uA the operating point sat on a segment boundary | `pump_phase` charge a phase: two segments at ss_cold (`q2_pc`, >= 3.2 pC), one at ff_hot (`q1_pc`, <= 2.4 pC); project sweep `regulate` at 90/100/110 uA at ss_cold and ff_hot | 3.59 pC at ss_cold; 2.05 pC at ff_hot; sweep not run yet | charge brackets fixed in the bench; sweep open: listed in signoff/pending (`review_f6_sweep`) |
| F7 | Level shifters cannot flip at release | `pump_release` (VDD 1.5 V, rail held at 1.1 V, code 1111): charge a phase, shifter on/off; `startup` (row startup_time) | 12.0 / 10.4 / 13.8 pC a phase; on/off 0.60/0.57, 0.72/0.70, 0.53/0.48 ns; startup: README | fixed: `startup` settles in 0.361 / 0.468 / 0.302 us (sign-off run) |
| F8 | Current budget undercounted plate parasitics and shifter charge | `regulate` at tt, 100 uA (row efficiency) | 32.3 % at tt (IDD 486 uA; sign-off run, README) | open: the efficiency row is missed and listed in signoff/pending with its figure |
| F9 | CI could not fit a 2-core machine | each bench's CPU time in the first CI run (`.ci/run` of 2026-12-23, fresh clone, 8 cores) | 188 CPU-minutes in all: regulate 57, startup 58, thresholds 50, loadstep 23; about 31 minutes of wall time | open: over the plan's 100 CPU-minutes, listed in signoff/pending (`ci_cpu_budget`) |
| F10 | Disabled segments' keepers fight the driving one | `pump_phase`: pull-down charge inside a driven window (`qpd_pct`, < 2 % of a segment's charge) | 1.05 / 1.46 / 0.92 % | fixed (no keepers) |

The pump_phase and pump_release figures above are those the benches printed on the
schematic at each corner when the pump core was merged (`signoff sim
signoff/codalift.toml pump_phase --corner C`); the thresholds figures come from
`signoff sim signoff/codalift.toml thresholds --corner C --samples 30`.

## Second review of the plan

The cases of the second review are entered in "Codalift design review: second round",
each with its run and status.
