* ==============================================================================
* bias: gate bias of the segment current sources
* ==============================================================================

.subckt bias VDD VSS VREF IBP

* --- current set by VREF over a resistor --------------------------------------
* long native: VGS near 1.0 V, rising when hot
XNAT  d1        VREF      s1        VSS       sky130_fd_pr__nfet_05v0_nvt    w=1   l=8  ad=0.6   as=0.6   pd=3.2  ps=3.2
* about 37 kohm: 5.3 uA at tt
XRS   s1        VSS       VSS                 sky130_fd_pr__res_high_po_0p35       l=40

* --- master PMOS held at low VDS by its follower ------------------------------
* master PMOS
XP1   d1        pg        VDD       VDD       sky130_fd_pr__pfet_01v8        w=4   l=1  ad=1.16  as=1.16  pd=8.58 ps=8.58
* VGS about 0.4 V under XP1's
XF    VDD       d1        pg        VSS       sky130_fd_pr__nfet_01v8        w=4   l=1  ad=1.16  as=1.16  pd=8.58 ps=8.58
* about 560 kohm: 0.6..1.6 uA
XRF   pg        VSS       VSS                 sky130_fd_pr__res_high_po_0p35       l=600
* 0.29 pF, the loop's dominant pole
XCD   d1        VDD                           sky130_fd_pr__cap_mim_m3_1     w=12  l=12

* --- copy leg -----------------------------------------------------------------
* two in series: a quarter of XP1
XP2A  copy_mid  pg        VDD       VDD       sky130_fd_pr__pfet_01v8        w=2   l=1  ad=0.58  as=0.58  pd=4.58 ps=4.58
XP2B  ng        pg        copy_mid  VDD       sky130_fd_pr__pfet_01v8        w=2   l=1  ad=0.58  as=0.58  pd=4.58 ps=4.58
* mirror 1 : 1.75, L 2 for output resistance
XN1   ng        ng        VSS       VSS       sky130_fd_pr__nfet_01v8        w=2   l=2  ad=0.58  as=0.58  pd=4.58 ps=4.58
XN2   IBP       ng        VSS       VSS       sky130_fd_pr__nfet_01v8        w=3.5 l=2  ad=1.015 as=1.015 pd=7.58 ps=7.58

* --- diode that makes IBP -----------------------------------------------------
* two in series: 1/102 of a segment's source
XP3A  diode_mid IBP       VDD       VDD       sky130_fd_pr__pfet_01v8        w=2.45 l=1 ad=0.71  as=0.71  pd=5.48 ps=5.48
XP3B  IBP       IBP       diode_mid VDD       sky130_fd_pr__pfet_01v8        w=2.45 l=1 ad=0.71  as=0.71  pd=5.48 ps=5.48

* --- estimated wire loads -----------------------------------------------------
* IBP, 0.3 mm of met2
CWIBP IBP       VSS                           60f
.ends bias
