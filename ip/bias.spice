* ==============================================================================
* bias: currents for the segments' mirror diodes
* ==============================================================================

.subckt bias VDD VSS VREF IBA IBB

* --- current set by VREF over a resistor --------------------------------------
* native, W 1 L 8 its binned size: two in series, two such in parallel (the W/L of
* one) against mismatch; VGS near 1.0 V, rising when hot
XNA1  d1        VREF      na        VSS       sky130_fd_pr__nfet_05v0_nvt    w=1   l=8  ad=0.6   as=0.6   pd=3.2  ps=3.2
XNA2  na        VREF      s1        VSS       sky130_fd_pr__nfet_05v0_nvt    w=1   l=8  ad=0.6   as=0.6   pd=3.2  ps=3.2
XNB1  d1        VREF      nb        VSS       sky130_fd_pr__nfet_05v0_nvt    w=1   l=8  ad=0.6   as=0.6   pd=3.2  ps=3.2
XNB2  nb        VREF      s1        VSS       sky130_fd_pr__nfet_05v0_nvt    w=1   l=8  ad=0.6   as=0.6   pd=3.2  ps=3.2
* about 37 kohm: 5.3 uA at tt
XRS   s1        VSS       VSS                 sky130_fd_pr__res_high_po_0p35       l=40

* --- master PMOS held at low VDS by its follower ------------------------------
* master PMOS; W 12 L 3: every device of the copy path is sized for mismatch
XP1   d1        pg        VDD       VDD       sky130_fd_pr__pfet_01v8        w=12   l=3   ad=3.48   as=3.48   pd=24.58 ps=24.58
* VGS about 0.4 V under XP1's
XF    VDD       d1        pg        VSS       sky130_fd_pr__nfet_01v8        w=4   l=1  ad=1.16  as=1.16  pd=8.58 ps=8.58
* about 560 kohm: 0.6..1.6 uA
XRF   pg        VSS       VSS                 sky130_fd_pr__res_high_po_0p35       l=600
* 1.6 pF, the loop's dominant pole: XP1 and XP2 put 72 um2 of gate on pg
XCD   d1        VDD                           sky130_fd_pr__cap_mim_m3_1     w=28  l=28

* --- copy leg -----------------------------------------------------------------
* two in series: a quarter of XP1
XP2A  copy_mid  pg        VDD       VDD       sky130_fd_pr__pfet_01v8        w=6    l=3   ad=1.74   as=1.74   pd=12.58 ps=12.58
XP2B  ng        pg        copy_mid  VDD       sky130_fd_pr__pfet_01v8        w=6    l=3   ad=1.74   as=1.74   pd=12.58 ps=12.58
* L 6 for output resistance and matching; each output 3.2 times XN1, 4.3 uA at tt
* into a side's unit-finger diode: legs 201 uA at VSD 0.5 V, sized for the charge
* bounds under mismatch (seg_charge)
XN1   ng        ng        VSS       VSS       sky130_fd_pr__nfet_01v8        w=6    l=6   ad=1.74   as=1.74   pd=12.58 ps=12.58
XN2A  IBA       ng        VSS       VSS       sky130_fd_pr__nfet_01v8        w=19.35 l=6  ad=5.6115 as=5.6115 pd=40.28 ps=40.28
XN2B  IBB       ng        VSS       VSS       sky130_fd_pr__nfet_01v8        w=19.35 l=6  ad=5.6115 as=5.6115 pd=40.28 ps=40.28

* --- estimated wire loads -----------------------------------------------------
* IBA and IBB, 0.3 mm of met2 each
CWIBA IBA       VSS                           60f
CWIBB IBB       VSS                           60f
.ends bias
