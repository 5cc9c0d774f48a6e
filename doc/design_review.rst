.. ------------------------------------------------------------------------------
.. design_review: the review's cases and what covers them
.. ------------------------------------------------------------------------------

Codalift design review
======================

1. Cases
--------

The plan was reviewed three times: once before any circuit existed (cases F1 to F10),
once more on the plan and the specification (case V1), and once on the first whole
circuit (cases R1 to R6); the review of the drawn core (D1 to D5) and of the redesign
plan (P1 to P5) and after the trusted sign-off (T1 to T3) followed, as did a fault found
in the drawn sensing (H1). Each case that held
and is built is listed below with its severity, the fix or the reason for none, and the
row, bench or run that covers it; of the last three reviews, D1 to D4, P3, P4 and T1 to T3
are built so far, and D5 in part. Rows named here run in
``signoff run signoff/codalift.toml`` at every corner unless the row says otherwise, and
their figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The pass switch MP was still on when its bottom plate was pulled down: the rail
       drained into the pump capacitor every phase.
     - critical
     - The pull-down fires only once a VDD-domain copy of MP's gate (XMD, XMK) shows MP
       off, after two long-channel inverters.
     - rows review_f1_reverse_close (at most 0.1 pC) and review_f1_pulldown_delay (at
       least 1 ns), bench pump_phase
   * - F2
     - The precharge switch MN could not bring the top plate back to VDD (body effect,
       gate only at RAIL).
     - critical
     - MN's gate is boosted to about 2 VDD by a 1.95 pF MIM, started only once B is held
       low; MN's body is on VDD in an isolated p-well.
     - row review_f2_precharge (at most 30 mV), bench pump_phase; met at every corner
       on the extracted core once XMQ2 was shortened (D4)
   * - F3
     - Comparator kickback was unbalanced between the taps and the shared reference.
     - major
     - Each comparator's reference input is its own node, fed through 1.03 Mohm and
       decoupled like its tap.
     - locked rows threshold_275, threshold_280, threshold_285 (30 fixed-seed samples
       at each corner)
   * - F4
     - One strobe a period let three phases run after a crossing: 2.905 V at ff_hot,
       10 uA, with the trip 20 mV high.
     - major
     - A strobe at every CLK edge; each decision acts on the next phase.
     - run ``signoff sim signoff/codalift.toml regulate --corner ff_hot --at iload=10u
       --at vref=1.208571`` (rail_max 2.887 V, recorded in the design notes); locked row
       settled_max
   * - F5
     - With no segment enabled the pass switches still opened every phase.
     - major
     - The level shifter's input is the window AND EN1 AND NOT HOLD.
     - locked row noload_current; pump_phase prints q0_pc (charge a phase at 0000)
   * - F6
     - At 100 uA the operating point sat on a segment boundary at both extreme corners.
     - major
     - Segment current from a VREF/R mirror with a native's compensating drop; charge
       brackets printed by pump_phase (q1_pc, q2_pc).
     - pump_phase at every corner; rows seg_charge_two and seg_charge_one (30 samples a
       corner); ``make f6`` (regulate at 90, 100 and 110 uA at ss_cold and ff_hot): the
       rail's lowest 2.770 V at ss_cold and 2.780 V at ff_hot, no 2.75 V trip, stray_flips
       0 in all six runs (README, section 4)
   * - F7
     - The level shifters could not flip at the warm-up release (RAIL about 1.1 V).
     - critical
     - The shifters run from VH, the higher of RAIL and VDD; native precharge diodes.
     - locked row startup_time; bench pump_release (q4_rel_pc, shift_on_ns)
   * - F8
     - The current budget undercounted plate parasitics and shifter charge.
     - major
     - Loss table in pump_phase (loss_* figures); the repairs and their figures are in the
       design notes, section "Power at 100 uA".
     - locked row efficiency
   * - F9
     - CI could not fit a 2-core machine.
     - minor
     - Short windows in every whole-IP deck; each bench's CPU time recorded in the README.
     - the README's CPU table; listed in signoff/pending while over budget (ci_cpu_budget)
   * - F10
     - The keepers of the disabled segments fought the driving one.
     - major
     - No keepers: one pull-down a side, off in a driven window.
     - row review_f10_pulldown (at most 2 %), bench pump_phase
   * - V1
     - The VH selector picked neither supply near equality (two cross-coupled PMOS, each
       off within about 1 V of equality).
     - critical
     - VH comes from a selector whose chosen pfet_g5v0d10v5 switch is driven by a
       RAIL/VDD comparator (pfet_g5v0d10v5 XM0, XM1, XM2 biased by a res_high_po, an
       nfet_g5v0d10v5 mirror, about 10 % hysteresis), with a 2 pF MIM reservoir.
     - rows review_vh_release (bench pump_release, release and crossing) and
       review_vh_pumping (bench pump_phase), each at least -100 mV; review_vh_release
       is missed at ss_cold on the extracted core (-398 mV) and listed in
       signoff/pending
   * - R1
     - The efficiency bench fed the load mirror's reference from the IP's supply.
     - major
     - Every whole-IP deck feeds the reference from its own source.
     - locked rows efficiency and noload_current (bench regulate)
   * - R2
     - MP opened while its top plate was still at VDD: 0.78 pC a phase flowed back from
       the rail at code 1100, with a 5 mV dip at every opening.
     - minor
     - MP's gate falls only once B has risen about 1 V (a dynamic B sense, precharged
       while the window is closed, so T has reached RAIL), or at once while the rail is
       under VDD (the VH selector's cmpb). It costs 0.26 pC a phase at code 1000, tt.
       The net charge a phase is unchanged, as a delayed turn-on run had shown (design
       notes, "MP opens once T reaches RAIL (R2)").
     - row review_r2_reverse (at most 0.1 pC), bench pump_phase
   * - R3
     - Idle currents were twice the plan's budget (clkgen 25.7 uA, pump core and bias
       29.9 uA).
     - minor
     - clkgen's Schmitt trigger and RC delay redrawn for less crowbar current (18.9 uA
       in pump_phase at tt); the bias block's copy leg and diode run at half current
       (10.5 uA at tt). clkgen stays over its 10 uA budget: its output loads alone take
       about 12 uA in pump_phase.
     - pump_phase prints idd_clk_ua and idd0_ua; locked row noload_current
   * - R4
     - The bias block's follower loop had no stability row.
     - major
     - Loop gain measured by Tian's method at the follower's gate.
     - locked row bias_stability (at least 60 degrees), bench bias_loop; planted fault
       bias_comp_wrong_node
   * - R5
     - The review's findings were held by no row.
     - minor
     - Rows of the project's own on pump_phase and pump_release at every corner.
     - the rows named in this table
   * - R6
     - Two review documents, one stale about the VH selector's devices.
     - minor
     - This table is the one review document; V1 names the devices of the netlist.
     - reading
   * - D1
     - The pass switch's gate driver crowbarred VH to VSS at every window opening (XLBP
       still on while XLBN pulled: 0.22 pC of VH's 0.74 pC a phase), and every pC from
       the rail costs about 2 pC at VDD.
     - major
     - MP's gate swings from VDD through a coupling MIM (2 x 22 x 22 um) driven by a
       VDD inverter; a cross-coupled pfet pair between the two sides' gates and a hold
       device outside the window restore it to VH; the VH level shifter is gone; MP is
       W 60. VH's draw 0.053 pC a phase at tt (design notes, "MP's gate from VDD").
     - row review_d1_vh_draw (at most 0.15 pC, tt), bench pump_phase (loss_vh_pc,
       mpg_over_mv), pump_release (mpg_over_mv)
   * - D2
     - At 40 million pumping phases a second the efficiency row could not be met: every
       phase pumped at 100 uA, each paying the fixed loss of a pumping phase.
     - major
     - seg_ctrl pumps every other window above 2.75 V (flop pump_q), so one side pumps
       once a period and each code comes from a strobe taken after its last window
       closed; below 2.75 V every window pumps. The segment charge is sized for the new
       rate (segment switch W 20; the mirror of D5), and MN's boost fires only after a
       window that pumped (design notes, "Pump rate that follows the rail").
     - rows efficiency (pending with its figure), ripple, settled_min, settled_max,
       logic_bench; ``make f6``; ``make f4`` (the 2.85 V trip 20 mV high, ff_hot, 10 uA)
   * - D3
     - VH stayed at the rail while VDD passed it during the warm-up hold: 401 mV under
       the higher supply at ss_cold in pump_release.
     - major
     - XHS pulls the VH comparator's node low while HOLD is high, so VH is on VDD through
       the hold; it yields once RAIL leads VDD by 0.12..0.15 V. The four segments' low
       charge at the release (1.5 pC a phase at ss_cold) is the bias's settling after
       the VDD ramp: IBP falls about 1 mV/ns from VDD (design notes, "VH through the
       warm-up hold").
     - row review_vh_release (at least -100 mV), bench pump_release (vh_err_mv,
       q4_rel_pc)
   * - D4
     - The precharge missed at ss_cold (59.9 mV against 30): the MP-off detector's XMQ2
       (L 8) delayed the pull-down by 10 ns.
     - major
     - XMQ2 L 0.75, the shortest of the lengths tried (8, 1, 0.75, 0.5) that keeps 1 ns
       from MP off to the pull-down at ff_hot (design notes, "Precharge at ss_cold");
       with the larger charge of D2 the boost's delay inverters XBD1 and XBD2 at L 0.5
       (design notes, "Pump rate that follows the rail").
     - rows review_f2_precharge (at most 30 mV) and review_f1_pulldown_delay (at least
       1 ns), bench pump_phase
   * - D5
     - The segment charge rested on a stacked diode in the bias block that no mismatch
       run covered; its first mismatch run missed both charge bounds.
     - major
     - The bias's copy path sized for matching, a 1.6 pF dominant pole for its loop;
       the bias crosses the core as two currents, IBA and IBB, into a mirror diode in
       each side's segment column, one W 2.6 L 1 unit finger among the legs' 48 a leg,
       interdigitated with dummies at the row ends (design notes, "Segment charge under
       mismatch" and "pump_core floorplan"); via arrays at the plate ears and on the
       current straps sized to the kit's limits, except the pull-down's metal2 stubs
       (signoff/pending).
     - rows seg_charge_two (at least 5.9 pC) and seg_charge_one (at most 4.9 pC), bench
       seg_charge, 30 samples a corner, on the extracted floorplan; bias_stability;
       pump_core.toml LVS; the design notes' via table
   * - P3
     - The CI budget could not close with a global tolerance, and an RTL stand-in for
       seg_ctrl would put ideal sources between the comparators and the pump core.
     - major
     - The flops' cure is a tighter charge tolerance (chgtol 1e-16, trapezoidal rule) in
       the whole-IP decks, cheaper than a global reltol of 1e-4; decks cut to the time
       their figures read; the divider slip aimed at a short whole-IP bench; seg_ctrl
       stays transistors. The per-bench CPU table is in the design notes ("CI time").
       CI stays over the budget: 375.6 CPU-minutes and 54.9 minutes.
     - README section 3 (CPU time of a fresh-clone run); signoff/pending row
       ci_cpu_budget
   * - P4
     - A stray-flip count at the ports would miss a lone internal flip (hold_q1 flipped
       alone at 1679.7 ns and reached HOLD only at the next CK2 edge).
     - major
     - scripts/stray_flips.py reads the Q of every kit flop in the seg_ctrl netlist,
       internal ones included, from each whole-IP run's trace.
     - rows stray_flips_regulate, stray_flips_noload, stray_flips_startup,
       stray_flips_loadstep, stray_flips_model, stray_flips_top_sensing (at most 0)
   * - T1
     - At ff, -20 C, 1.98 V with low passives (inside the range, outside CI's corners) the
       chgtol cure failed: EN1..EN4 rose together against D at 0, and the rail reached
       2.9215 V at 10 uA.
     - critical
     - Traced to one accepted 219 ps step in which every latch of the kit flop took the
       other state while CK2 had not moved: the kit's cell netlist gives the flop's inner
       nodes almost no charge. seg_ctrl's cells are now simulated from their layout
       extraction, at chgtol 1e-16 (design notes, "CI time"). The box gains that crossing
       and a whole-IP leg.
     - rows stray_flips_* at CI's corners; ``make box-ip`` (regulate at 10 and 100 uA at
       the box's five crossings, row ip_stray_flips), stray_flips 0 in every run
   * - T2
     - A segment enable could land inside the window it precedes: CK2 to EN 1.78 to
       3.27 ns in the whole IP against the plan's 1.5 ns, on 125 to 172 fF of the drawn
       core's wiring that the logic bench's 20 fF did not show.
     - major
     - The pump core buffers each enable where it enters (seg_ctrl sees 68 to 89 fF,
       bench en_load); seg_ctrl's flops at drive 4; the logic bench and the flow take the
       measured loads; the stray-flip bound is the plan's 1.5 ns.
     - rows en_lead_regulate, en_lead_startup, en_lead_loadstep (at least 0.5 ns, bench
       post en_timing); flow_setup_slack
   * - T3
     - CI cost more than the plan allows: 432 extracted core devices, 180 of them exact
       parallel copies.
     - minor
     - The whole-IP decks simulate Magic's extraction with exact copies merged (m=N),
       within 0.28 mV and 0.0002 % of the unmerged netlist; Magic's log goes to a file.
     - README section 3; signoff/pending row ci_cpu_budget
   * - H1
     - At 85 C, 1.62 V the drawn comparators tripped 8 to 12 mV low on a falling rail:
       undecided at the strobe's end, held by the SR latch, offset by asymmetric wiring.
     - major
     - Mirror-symmetric pair and latch; stronger tail, stacks and latch.
     - rows threshold_* (both trips); signoff/thresholds_hot.toml
