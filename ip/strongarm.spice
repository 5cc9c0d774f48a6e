* strongarm: Codalift rail comparator, a StrongARM latch and an SR latch (NOR, behind
* two equal inverters).
* Ports: VDD VSS CKS INP INN OUT
* CKS  strobe: evaluate while high (about 3..6 ns), reset (all inner nodes to VDD) while low
* INP  tap of the rail divider (about 1.2 V at the threshold)
* INN  the comparator's own reference node (1.2 V, from VREF through the divider block)
* OUT  1 when INP > INN at the last strobe; the SR latch holds it between strobes
*      (full swing; it changes only after CKS rises, so CK2 >= 0.5 ns earlier reads
*      the previous decision)
* Self-timed tail: the tail switch is a long-channel device in series with devices
* gated by the latch outputs, so evaluation stops soon after the decision and a strobe
* takes 90..120 fC from VDD over corners although CKS is 3..6 ns wide, not the
* full channel and node charge of the big input pair.
* Measured (benches/sa_decision.sp, one comparator strobed by clkgen, 20 mV overdrive):
* CKS rise to OUT at VDD/2 1.71 ns tt, 2.31 ns ss_cold, 1.53 ns ff_hot; supply current
* at 40 MHz of strobes 3.9 uA tt, 3.6 uA ss_cold, 4.9 uA ff_hot.
* At the strobe the input pair's channel forms as its source node falls, and the kit's
* 40/60 charge partition pushes part of that charge out of the drains: dp/dn rise above
* VDD for about 0.5 ns (to 2.14 V at tt, 2.39 V at ff_hot; M1/M2 Vds stays <= 1.9 V).
* W = 16, L = 1 (rather than 8 x 2) doubles the drain capacitance that takes it.
* All devices are 1.8 V thin-oxide: every node is in the VDD domain, inputs <= 1.4 V.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (estimates until layout).

.subckt strongarm VDD VSS CKS INP INN OUT

* --- tail: CKS switch (long channel sets the evaluation current) in
*     series with self-timing devices gated by xa and xb: the tail stops once either
*     output has fallen to about a threshold, so a strobe's charge does not grow with
*     the CKS width. Two stacks in parallel, xa above xb in one and below in the other,
*     so xa and xb see the same load (one stack alone gave 0.6 mV of input offset) ---
XMT cs CKS ta VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA1 ta xa tb1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB1 tb1 xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB2 ta xb tb2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTA2 tb2 xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- input pair: W.L = 16 um2 a device (Vth sigma 3.356 mV/sqrt(16) = 0.84 mV,
*     about 1.2 mV for the pair); W/L = 16 for gm, and drain capacitance (see above) ---
XM1 dp INP cs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 dn INN cs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- cross-coupled NMOS: L = 0.5 for matching (latch offset is divided by the
*     input stage's integration gain) ---
XM3 xa xb dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 xb xa dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- cross-coupled PMOS: L = 0.5 for matching, W for the regeneration ---
XM5 xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- reset: all four inner nodes to VDD while CKS is low; minimum size (small loads) ---
XR1 xa CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 xb CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 dp CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 dn CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- output: xa and xb each drive one equal inverter, whose load does not depend on the
*     held decision (a NAND latch straight on xa/xb loaded them by its state: 2 mV of
*     hysteresis at the input); then a NOR SR latch: ia high sets OUT = 1, ib high clears it ---
XIA ia xa VDD VSS strongarm_inv
XIB ib xb VDD VSS strongarm_inv
XNS OUT ib outb VDD VSS strongarm_nor2
XNR outb ia OUT VDD VSS strongarm_nor2
.ends strongarm

* strongarm_inv: Y = NOT(A), minimum NMOS, PMOS twice as wide (ports Y A VDD VSS)
.subckt strongarm_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends strongarm_inv

* strongarm_nor2: Y = NOT(A+B), series PMOS twice as wide (ports Y A B VDD VSS)
.subckt strongarm_nor2 Y A B VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 Y B n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends strongarm_nor2
