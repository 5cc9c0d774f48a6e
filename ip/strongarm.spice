* ==============================================================================
* strongarm: rail comparator, StrongARM latch and SR latch
* ==============================================================================

.subckt strongarm VDD VSS CKS INP INN OUT

* --- Self-timed tail ----------------------------------------------------------
* The tail stops once xa or xb has fallen to about a threshold, so a strobe's charge
* does not grow with the CKS width. xa sits above xb in one stack and below in the
* other, so both see the same load (one stack alone gave 0.6 mV of input offset).
* Tail and stacks strong enough that a 0.2 mV input still settles within the strobe
* at 85 C, 1.62 V; the tail in two mirrored halves.
XMTL  cs  CKS ta  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XMTR  ta  CKS cs  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XMTA1 ta  xa  tb1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMTB1 tb1 xb  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMTB2 ta  xb  tb2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMTA2 tb2 xa  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* --- Input pair ---------------------------------------------------------------
* W 16 / L 1 rather than 8 x 2: twice the drain capacitance takes the charge that the
* forming channel pushes out of the drains at the strobe (dp/dn overshoot VDD).
XM1 dp INP cs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 dn INN cs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- Cross-coupled pairs ------------------------------------------------------
* L 0.25 for regeneration within the strobe, W 1.5 for matching
XM3 xa xb dp  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 xb xa dn  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5 xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --- Reset --------------------------------------------------------------------
* inner nodes to VDD while CKS is low
XR1 xa CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 xb CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 dp CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 dn CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- Output latch -------------------------------------------------------------
* Equal inverters keep the load on xa and xb independent of the held decision (a NAND
* latch straight on xa/xb gave 2 mV of hysteresis at the input).
XIA ia   xa VDD  VSS strongarm_inv
XIB ib   xb VDD  VSS strongarm_inv
* NOR SR latch: ia high sets OUT, ib high clears it
XNS OUT  ib outb VDD VSS strongarm_nor2
XNR outb ia OUT  VDD VSS strongarm_nor2
.ends strongarm

* --- Gates --------------------------------------------------------------------
.subckt strongarm_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends strongarm_inv

.subckt strongarm_nor2 Y A B VDD VSS
XMN1 Y  A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 Y  B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 Y  B n1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends strongarm_nor2
