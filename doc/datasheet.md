# Codalift datasheet

Regulated 2.8 V on-chip voltage doubler for CMOS image sensors, SKY130.

## 1. Function

Codalift lifts the sensor's 1.8 V supply to a regulated 2.8 V rail for the pixel array's
transfer-gate and reset drivers. It holds the rail between 2.70 and 2.90 V at loads from
10 to 100 uA into the array's 200 pF, from -20 to 85 C, with a supply from 1.62 to 1.98 V.
It takes the sensor's 20 MHz clock and 1.2 V reference and needs no trim.

The regulation is the automatic driving buffer ("Design and Implementation of Regulated
Charge Pump with High Precision for USB-OTG Application", KAIST master's thesis, 2003,
section 4.1.4). Three clocked StrongARM comparators watch the rail through a compensated
res_high_po divider at 2.75, 2.80 and 2.85 V. At every clock edge the segment control
registers their decisions and enables a number of four equal driver segments, which push
the bottom plates of two 50 pF MIM pump capacitors in the next half period. Above 2.75 V
only every other half period pumps, so one side pumps once a clock period, each time on
a decision taken after its last pumping half period ended; below 2.75 V every half
period pumps. The table gives the segments for each rail bracket.

| Rail | Segments driving | Pumping half periods |
|---|---|---|
| above 2.85 V | none | none |
| 2.80 to 2.85 V | one | every other |
| 2.75 to 2.80 V | two | every other |
| below 2.75 V | four | every one |

Each segment's output stage is a mirror leg of a VREF-over-resistor bias, so a segment
moves a limited charge a phase, and the pumping strength follows the load while the
ripple does not. The doubler is two cross-coupled sides with g5v0d10v5 pass switches
whose gates swing from VDD through coupling capacitors and are restored to VH (the higher
of rail and supply), bootstrapped precharge switches and native precharge diodes. A warm-up comparator with 100 mV of hysteresis
holds the pump, with the rail precharged through the diodes, until the supply passes
1.50 V.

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

## 2. Pins

The block has five pins, in the order of the subcircuit ip/codalift.spice.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V supply, 1.62 to 1.98 V |
| VSS | supply | ground |
| CLK | input | 20 MHz clock, 0 to VDD, from the sensor |
| VREF | input | 1.2 V reference; drives gates only, draws no DC current |
| RAIL | output | regulated 2.8 V rail into the pixel array |

## 3. Operating conditions

The figures of this datasheet hold within the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| Clock source impedance | | 200 | | ohm |
| Reference VREF | | 1.20 | | V |
| Reference source impedance | | 5 | | kohm |
| Rail capacitance (the array, outside the block) | | 200 | | pF |
| Rail load current | 0 | | 100 | uA |

## 4. Electrical characteristics

Every figure in this section comes from the sign-off run inside `.ci/run` in a fresh
clone of commit 838d8af on this machine (`signoff run signoff/codalift.toml`, 2026-12-26,
verdict SIGNOFF OPEN), whose whole-IP decks run the trapezoidal rule at a charge
tolerance of 1e-16 C with the KLU solver and bypass (README, section 3). Every
block is transistors. The pump core is its drawn layout's C extraction with exact
parallel copies merged, the divider, the three StrongARMs and the warm-up detector their
drawn layouts' C extractions ("extracted"), seg_ctrl its kit cells' layout extractions,
clkgen and bias their schematics with junction areas and estimated wire loads. The corners
are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot
(1.98 V, 85 C, low). The bench feeds the clock behind 200 ohm and the reference behind
5 kohm, and loads the rail with 200 pF and a g5v0d10v5 mirror sink. The table gives each
figure by corner.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Mean rail | 100 uA | 2.70 to 2.90 V | 2.801 | 2.791 | 2.805 | extracted |
| Lowest rail, settled | 10 uA | at least 2.70 V | 2.845 | 2.845 | 2.845 | extracted |
| Lowest rail, settled | 100 uA | at least 2.70 V | 2.781 | 2.774 | 2.784 | extracted |
| Highest rail, settled | 10 uA | at most 2.90 V | 2.865 | 2.859 | 2.868 | extracted |
| Highest rail, settled | 100 uA | at most 2.90 V | 2.821 | 2.807 | 2.827 | extracted |
| Ripple, peak to peak (mV) | 10 uA | at most 80 (40 stretch) | 19.4 | 13.8 | 22.9 | extracted |
| Ripple, peak to peak (mV) | 100 uA | at most 80 | 40.1 | 32.6 | 42.7 | extracted |
| Start-up (us) | 10 us VDD ramp, 100 uA, from VDD = 1.62 V | at most 6 | 0.000 | 0.023 | 0.000 | extracted |
| Lowest rail, load step | 10 to 100 uA in 10 ns, 100 mV 1 MHz on VDD | at least 2.65 V | 2.777 | 2.773 | 2.781 | extracted |
| Highest rail, load step | the same | at most 2.95 V | 2.867 | 2.864 | 2.869 | extracted |
| Supply current, no load (uA) | 0 uA | at most 170 | 94.5 |  |  | extracted |
| Supply current (uA) | 10 uA |  | 125.4 | 120.5 | 155.0 | extracted |
| Supply current (uA) | 100 uA |  | 378.4 | 365.3 | 408.9 | extracted |
| Efficiency (%) | 10 uA |  | 12.8 | 14.8 | 9.4 | extracted |
| Efficiency (%) | 100 uA | at least 45 (55 stretch) | 41.5 | 47.5 | 34.9 | extracted |
| Segments enabled a window, mean | 100 uA |  | 0.63 | 0.83 | 0.56 | extracted |
| Net charge a pumping phase, two segments (pC), lowest of 30 samples | code 1100, rail held at 2.8 V | at least 5.9 | 9.09 | 5.97 | 10.49 | segments, bias and extracted core |
| Net charge a pumping phase, one segment (pC), highest of 30 samples | code 1000, rail held at 2.8 V | at most 4.9 | 4.19 | 3.31 | 4.85 | segments, bias and extracted core |
| Bias loop phase margin (deg) |  | at least 60 | 71.1 | 65.2 | 74.6 | schematic |
| Model minus transistors, mean rail (mV) | 100 uA | -20 to 20 | +0.1 | -2.3 | -1.9 | model, extracted core |

The supply current, efficiency and segment mean at ss_cold and ff_hot come from the
regulate runs at 100 uA that the function row makes at every corner in the same sign-off
run; the specification holds efficiency and no-load current at tt only.

The thresholds, referred to the rail, were run over 30 fixed-seed mismatch samples at
each corner (`thresholds`, the drawn divider and comparators extracted, clock generator
schematic; the rail ramps up through every trip and back down). The table gives, for
each threshold, the spread of its trip's error from nominal on a rising rail and on a
falling rail, and the smallest gap between neighbours in either direction; each
threshold row judges both trips.

| Threshold | Trip | Limit | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|---|---|
| 2.75 V | rising | within 20 mV | -9.8 to +8.9 | -10.3 to +9.8 | -8.9 to +8.8 |
| 2.75 V | falling | within 20 mV | -9.8 to +8.0 | -10.7 to +8.9 | -9.8 to +8.0 |
| 2.80 V | rising | within 20 mV | -8.0 to +6.2 | -8.9 to +6.4 | -8.0 to +6.2 |
| 2.80 V | falling | within 20 mV | -8.9 to +6.2 | -9.1 to +6.2 | -8.9 to +6.2 |
| 2.85 V | rising | within 20 mV | -8.9 to +9.7 | -9.8 to +10.7 | -8.9 to +9.7 |
| 2.85 V | falling | within 20 mV | -8.9 to +10.7 | -9.8 to +10.6 | -8.9 to +9.8 |
| Smallest gap | either | above 0 | 39.3 | 39.0 | 40.2 |

The hot, low-supply corners' own rows (signoff/thresholds_hot.toml: 85 C, VDD 1.62 V,
typical and slow transistors, resistors and capacitors typical; the same bench and 30
samples each) gave the figures below in the same `.ci/run`; it passes.

| Threshold | Trip | Limit | tt, 85 C, 1.62 V (mV) | ss, 85 C, 1.62 V (mV) |
|---|---|---|---|---|
| 2.75 V | rising | within 20 mV | -10.7 to +11.5 | -10.7 to +10.8 |
| 2.75 V | falling | within 20 mV | -10.7 to +10.7 | -10.7 to +10.6 |
| 2.80 V | rising | within 20 mV | -9.8 to +8.0 | -9.6 to +7.1 |
| 2.80 V | falling | within 20 mV | -9.8 to +7.1 | -9.8 to +7.1 |
| 2.85 V | rising | within 20 mV | -12.5 to +11.5 | -11.6 to +11.5 |
| 2.85 V | falling | within 20 mV | -12.5 to +12.4 | -11.6 to +11.5 |
| Smallest gap | either | above 0 | 37.6 | 38.2 |

One figure misses its limit: the efficiency at typical, 41.5 % against 45 % (section 5).
In every whole-IP run of this sign-off run no seg_ctrl flop changed state away from its
clock edge, and every enable and HOLD change came 2.77 ns or more before the next pump
window opened (rows stray_flips_* and en_lead_*). The start-up time is measured from VDD
passing 1.62 V; at tt and ff_hot the rail was already inside its band by then. The
settled figures are from a warm start. After power-up the thresholds read high until the
divider's nodes settle (time constant about 3 us), and for that time the rail runs higher
than these figures; after a fast supply ramp at light load it can exceed 2.90 V.

## 5. Power

At typical the block draws 378.4 uA from VDD at 100 uA, an efficiency of 41.5 %, short of
the 45 % required, and 125.4 uA at 10 uA (12.8 %). For scale, a plain cross-coupled
doubler with the same two 50 pF MIMs, clock and plate parasitics behind an ideal LDO to
2.8 V reaches 64.5 % at 100 uA and 24.5 % at 10 uA (architecture, "Budgets"). Above
2.75 V one side pumps once a clock period, so at 100 uA the loop runs 20 million pumping
phases a second of one or two segments. `pump_phase` prints a loss table at the
one-segment code with every phase pumping, the rail held at 2.80 V, on the extracted core
at tt, in the same sign-off run. Each figure is a charge a pumping phase.

| Figure | Charge a phase (pC) |
|---|---|
| segment charge into the bottom plate | 4.87 |
| pass switch's net charge into the rail | 3.93 |
| lift: segment charge that never reaches the rail | 0.93 |
| back-flow through the pass switch at the opening | 0.034 |
| VH's draw from the rail | 0.072 |
| precharge switch boost driver | 0.58 |
| the rest of the core: chains, MP gate coupling, detector, B sense | 2.19 |
| pump core's draw from VDD | 11.57 |
| net charge into the rail | 3.79 |

With nothing pumping the pump core (with its two mirror diodes, 8.6 uA) and bias draw
21.4 uA, and the clock generator draws 30.1 uA while the core pumps (same run). The rail
model's characterisation at tt (section 6) gives the figures below for each code, with
the rail at 2.80 V.

| Code | Segments | Into the rail (pC) | From VDD, pump core (pC) |
|---|---|---|---|
| 0000 | 0 | -0.04 | 0.35 |
| 1000 | 1 | 3.89 | 11.56 |
| 1100 | 2 | 9.20 | 22.71 |
| 1111 | 4 | 19.86 | 44.61 |

The segment charge under mismatch is held by its own bench (`seg_charge`: the bias,
the clock generator and the extracted core, 30 fixed-seed samples a corner, every
window pumping), in the same sign-off run. The table gives the range of each code's net
charge a pumping phase.

| Code | Limit | tt (pC) | ss_cold (pC) | ff_hot (pC) |
|---|---|---|---|---|
| 1000 | at most 4.9 | 3.64 to 4.19 | 2.75 to 3.31 | 4.30 to 4.85 |
| 1100 | at least 5.9 | 9.09 to 10.06 | 5.97 to 6.41 | 10.49 to 11.45 |
| 1111 | | 19.51 to 20.23 | 9.05 to 9.35 | 25.10 to 26.84 |

## 6. Rail model

model/codalift_rail.sv is a real-number SystemVerilog model of the rail for a sensor's
top-level simulations. It contains the product's rtl/seg_ctrl.sv, and its parameters are
the charge a phase of each segment count at the three trips and its supply slope, the
pump core's supply charge a phase, the other blocks' current, the three rail-referred
thresholds, the divider's draw and the clock's window and strobe timing. The model bench
(`model`, scripts/model_bench.sh) takes them at each corner from block runs on the
extracted core (benches/model/char.sp and benches/thresholds.sp, through the corner's
header and netlist), then runs the model and the whole IP on transistors from the same
warm start at 100 uA, and prints the difference of the settled mean rail.

The model's ports are listed below.

| Port | Type | Description |
|---|---|---|
| clk | logic | the sensor's clock |
| vdd | real | supply (V) |
| iload | real | rail load (A) |
| rail | real | rail (V) |
| idd | real | supply current, average of the phase (A) |
| warm, c275, c280, c285 | logic | warm-up and comparator decisions |
| en[3:0], hold | logic | segment enables and warm-up hold from seg_ctrl |

The model bench's run in the same sign-off run gave the figures below. The model's own
figures come from the model, and the transistor figures from the whole IP with the
extracted core, from the same warm start and window (1.5 to 2.5 us).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean rail, model (V) | 2.7997 | 2.7888 | 2.8045 |
| Mean rail, transistors (V) | 2.7995 | 2.7911 | 2.8064 |
| Difference (mV), limit 20 | +0.1 | -2.3 | -1.9 |
| Ripple, model (mV) | 40.8 | 27.6 | 43.3 |
| Ripple, transistors (mV) | 38.2 | 32.5 | 42.2 |
| Supply current, model (uA) | 355.7 | 297.8 | 410.0 |
| Supply current, transistors (uA) | 378.4 | 365.4 | 415.4 |
| Segments enabled a window, mean, model | 0.60 | 0.83 | 0.58 |
| Segments enabled a window, mean, transistors | 0.63 | 0.83 | 0.58 |

The model follows the mean rail within 2.3 mV, the ripple within 4.9 mV and the segment
mix within 0.03 a window. Its supply current is 5 to 68 uA low (most at ss_cold); the
cause is not traced, and the model's only row, the mean rail, does not judge it.

The model's parameter defaults are an earlier circuit's typical corner; a top-level
simulation passes the corner's parameters from the model bench. The model integrates the
rail's charge balance every 0.25 ns. The pump charge of the
segment count enabled at the window's opening flows while the window is open, and the
charge held flat outside the measured rail levels bounds it. In warm-up the rail follows
the precharge diode, whose drop (0.4 V) and conductance (1 mS) are start-up figures that
are not characterised. The model is not held to any figure but the settled mean rail at
100 uA.

## 7. Segment control

rtl/seg_ctrl.sv registers the three decisions at every CK2 edge and decodes them by
priority, so every code, an inconsistent one too, gives one of the four legal enable
codes. Above 2.75 V it gives a nonzero code only at every other edge (flop pump_q,
which toggles at each edge from WARM's release), so one side pumps once a clock period;
below 2.75 V it gives four segments at every edge. WARM resets it asynchronously, and
HOLD falls at the second CK2 edge after WARM falls. The project simulates it as the kit
cells that Yosys maps it to (seven flops of drive 4), each from its layout extraction,
inside the whole IP. There CK2 to the slowest clocked flop change took 0.46 to 1.14 ns over the
three corners, within the plan's 1.5 ns, and every enable and HOLD change came 2.77 ns
or more before the next pump window opened.

The logic has a self-checking testbench around the rail model (benches/logic/seg_ctrl_tb.sv:
every comparator code from every code at both pumping edges, the priority on
inconsistent codes, warm-up entry and release, and the closed loop at 1.62, 1.80 and 1.98 V, at 10 and 100 uA and through a
load step), and a reset test in Icarus (benches/logic/reset_tb.sv) that counts every
unknown output after reset. It also goes through the kit's stock OpenROAD flow on
sky130hd (flow/run.sh), timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, with a
25 ns clock, en and hold required 1.5 ns after CK2, and each output loaded as the whole IP
loads it (68 to 74 fF on en, 89 fF on hold: the pump core's enable buffers and strap,
bench en_load, and 20 fF of top-level wire). The table gives the figures of the same
sign-off run.

| Figure | Limit | Value |
|---|---|---|
| Failed checks, self-checking bench | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Worst setup slack (slow corner) | at least 0 ns | 0.072 ns |
| Worst hold slack (fast corner) | at least 0 ns | 0.230 ns |
| Routing violations and unrouted nets | 0 | 0 |

## 8. Typical curves

Each curve below names the run that made it. The scripts that draw them are
scripts/datasheet_runs.sh, scripts/efficiency_sweep.sh, scripts/plot_datasheet.py and
scripts/plot_thresholds.py (`make plots`, `make efficiency`). The curves of 8.1 to 8.3 and
8.5 are of circuits before the pump rate of design review D2 (every phase pumping) and
are not drawn again for it; section 4 gives the present circuit's figures.

### 8.1 Rail at 10 and 100 uA

The rail settles inside the band at both loads (regulate at tt, extracted core, window
1.5 to 3.5 us; `make plots` on commit a89be21, 2026-12-24). At 10 uA one segment drives
for a short burst about every 0.25 us; at 100 uA the loop runs at one segment with a
burst of two about every 0.2 us.

![rail at 10 and 100 uA](plots/rail_tt.png)

The previous version of this curve, at ngspice's default tolerances, showed two
one-phase bursts of four segments at 10 uA that the seg_ctrl flops' stray changes made;
this run, at the tighter charge tolerance, has none (design notes, "CI time").

### 8.2 Start-up

VDD ramps from 0 to 1.80 V in 10 us with 100 uA on the rail. The warm-up detector holds
the pump until VDD passes 1.50 V, and the rail enters the 2.65 to 2.95 V band 0.35 us
after VDD reaches 1.62 V (startup at tt, extracted core; `make plots` on commit a89be21).
The settled figures are from a warm start. After power-up the thresholds read high until
the divider's nodes settle (time constant about 3 us), and for that time the rail runs
higher than these figures; after a fast supply ramp at light load it can exceed 2.90 V.

![start-up](plots/startup_tt.png)

### 8.3 Load step

The load steps from 10 to 100 uA and back with 10 ns edges while a 100 mV, 1 MHz square
rides on VDD (loadstep at tt, extracted core; `make plots` on commit a89be21).

![load step](plots/loadstep_tt.png)

### 8.4 Threshold spread

The three thresholds' errors over 30 fixed-seed mismatch samples at each corner
(`thresholds` in the sign-off run of section 4: the drawn divider and comparators
extracted, the clock generator's schematic, which signoff's label names; drawn by
scripts/plot_thresholds.py from that run's spec/values.csv). Each point is the one of a
sample's two trips, rising and falling, that lies farther from nominal, the figure that
the threshold rows judge; section 4 gives each direction's spread.

![threshold spread](plots/thresholds.png)

### 8.5 Efficiency against load

The efficiency rises with the load, since the other blocks' current and each pumping
phase's fixed loss are spread over more delivered charge. The table gives the sweep's
figures (regulate at tt, extracted core, window 1.5 to 3.5 us; `make efficiency` on
commit 70af37b, 2026-12-24), before the pump rate of design review D2: with it the
efficiency at tt is 13.1 % at 10 uA and 41.8 % at 100 uA (section 4); the sweep is not
run again. The plot is the earlier sweep of commit a89be21.

| Load (uA) | Efficiency (%) | Supply current (uA) | Mean rail (V) | Ripple (mV) |
|---|---|---|---|---|
| 10 | 12.0 | 133.9 | 2.857 | 20.5 |
| 25 | 21.9 | 183.3 | 2.852 | 19.3 |
| 50 | 30.3 | 263.2 | 2.845 | 21.0 |
| 75 | 34.1 | 350.3 | 2.841 | 22.9 |
| 100 | 37.9 | 415.8 | 2.812 | 36.1 |

![efficiency against load](plots/efficiency_tt.png)

## 9. Layout

Four of the seven leaf blocks are drawn, each by a Magic Tcl script from the kit's device
generators, each with its own sign-off configuration of kind analog (DRC, LVS, C
extraction, one row at every corner); the whole-IP benches simulate their extractions.
The table gives each drawn block's size and its configuration's own row, from the
`.ci/run` of commit 838d8af (zero DRC errors and an LVS match in each, every row met).

| Block | Script | Area (um2) | Own row |
|---|---|---|---|
| pump_core | layout/pump_core.tcl | 119,728 | core_charge, at least 5.9 pC |
| divider | layout/divider.tcl | 53,806 | tap_280_ratio, within 4 mV |
| strongarm | layout/strongarm.tcl | 1,667 | sa_decision_time, at most 3 ns |
| warmup | layout/warmup.tcl | 10,767 | warm_trip_rise, 1.46 to 1.54 V |

The pump core is a floorplan of five columns: pump array A, side A, the shared column,
side B (mirrored) and pump array B. Each side's segment column holds the four legs' 48
unit fingers each, interdigitated around the side's mirror diode, with dummy fingers at
the row ends. clkgen, bias and seg_ctrl are not drawn (seg_ctrl is simulated as its kit
cells' layout extractions).

![pump core layout](plots/pump_core_layout.png)

![divider layout](plots/divider_layout.png)

![StrongARM layout](plots/strongarm_layout.png)

![warm-up layout](plots/warmup_layout.png)
