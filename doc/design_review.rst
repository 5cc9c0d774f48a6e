Codalift design review: second round
====================================

Cases found by a second reading of the plan and the specification, without
simulation. Each case that held for the plan is entered here in brief, with the
shortest run that shows it and what was done. Figures are on the schematic,
printed by ``signoff sim signoff/codalift.toml BENCH --corner C``.

Case 1: the VH selector selects neither supply near equality
------------------------------------------------------------

:Held for the plan: yes.
:Where: pump core, level shifters (architecture, "Circuits", level shifter; F7).
:Case: the plan's VH was two cross-coupled pfet_g5v0d10v5, each of which conducts
       only when RAIL and VDD differ by more than its threshold (about 1 V). At the
       ss_cold release (VDD 1.50 V, RAIL 1.15 V) both are off and VH gets only a
       body-diode path; at ff_hot, settled, RAIL - VDD is about 0.8 V and VH sags
       towards a diode below RAIL. The shifters then cannot turn the pass switch off,
       and the pull-down interlock (MP's gate >= RAIL - 0.3 V) is never met.
:Fix: VH comes from a selector whose chosen PMOS has its gate driven to VSS by a
      RAIL/VDD comparator (native-NMOS input pair, a little hysteresis, biased from a
      resistor), with a MIM reservoir on VH. Rule kept in the pump core's
      description: VH within 0.1 V of the higher supply, equal supplies included,
      from release on.
:Runs: ``pump_release`` (VDD 1.5 V, rail held at 1.1 V, then ramped through VDD):
       VH error at release 0.0 mV at every corner; worst during the RAIL/VDD crossing
       -56 / -63 / -49 mV (tt / ss_cold / ff_hot). ``pump_phase`` (rail at 2.80 V):
       worst VH error -45 / -44 / -54 mV.
:Status: fixed.
