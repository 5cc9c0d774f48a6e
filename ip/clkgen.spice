* ==============================================================================
* clkgen: pump windows and comparator strobes from CLK
* ==============================================================================

.subckt clkgen VDD VSS CLK CKA CKB CK2 CKS

* --- Input buffer -------------------------------------------------------------
XI1  ck_n     CLK      VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.15
XI2  ck       ck_n     VDD VSS clkgen_inv wn=1.0  wp=2.0  l=0.15
XI3  ck_inv   ck       VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.15

* --- Window gap delay ---------------------------------------------------------
* Poly R x MIM C sets the gap, so it spreads far less over corners than gate
* delays would. C is small and R large: the RC node's charge is paid every cycle.
XD1  rc_in    ck       VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.15
XRD  rc_in    rc       VSS sky130_fd_pr__res_high_po_0p35 l=115
XCD  rc       VSS      sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
* A plain inverter on this slow edge chattered as the supply moved and sent a
* second CK2 pulse.
XD2  ckd_s    rc       VDD VSS clkgen_schmitt
XD3  ckd_inv  ckd_s    VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.15
XD4  ckd      ckd_inv  VDD VSS clkgen_inv wn=0.65 wp=1.3  l=0.15

* --- Windows ------------------------------------------------------------------
* CKA = ck AND ckd
XNA  na       ck ckd   VDD VSS clkgen_nand2 wn=0.65 wp=0.65
XBA2 CKA      na       VDD VSS clkgen_inv wn=0.65 wp=1.3  l=0.15

* CKB = NOR(ck, ckd)
XNB  nb       ck ckd   VDD VSS clkgen_nor2 wn=0.42 wp=1.68
XBB1 ckb_n    nb       VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.15
XBB2 CKB      ckb_n    VDD VSS clkgen_inv wn=0.65 wp=1.3  l=0.15

* --- CK2: ck XOR ckd ----------------------------------------------------------
XMX1 x   ck      xa  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX2 xa  ckd     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX3 x   ck_inv  xb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX4 xb  ckd_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX5 xp  ck      VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMX6 xp  ckd     VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMX7 x   ck_inv  xp  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMX8 x   ckd_inv xp  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* CK2 clocks seven flops (pump_q the seventh)
XC1  ck2_n    x        VDD VSS clkgen_inv wn=0.65 wp=1.3  l=0.15
XC2  CK2      ck2_n    VDD VSS clkgen_inv wn=2.6  wp=5.2  l=0.15

* --- CKS: XOR pulse through a slower chain ------------------------------------
* XS1, XS2: long channels set most of the CK2-to-CKS lag
XS1  cks_a    x        VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.9
XS2  cks_b    cks_a    VDD VSS clkgen_inv wn=0.42 wp=0.84 l=0.6
XS3  cks_c    cks_b    VDD VSS clkgen_inv wn=0.65 wp=1.3  l=0.15
XS4  CKS      cks_c    VDD VSS clkgen_inv wn=0.8  wp=1.6  l=0.15

* --- Estimated wire loads -----------------------------------------------------
* about 0.2 fF/um of met1/met2
CWA  CKA      VSS      20f
CWB  CKB      VSS      20f
CW2  CK2      VSS      15f
CWS  CKS      VSS      25f
.ends clkgen

* --- Gates --------------------------------------------------------------------
.subckt clkgen_inv Y A VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

.subckt clkgen_nand2 Y A B VDD VSS wn=0.65 wp=0.65
XMN1 Y  A n1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

.subckt clkgen_nor2 Y A B VDD VSS wn=0.42 wp=1.68
XMN1 Y  A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 Y  B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y  B n1  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* --- Inverting Schmitt trigger ------------------------------------------------
* Long channels on MP1, MN1, MP3 and MN3 limit the current through the stacks
* while the slow RC edge crosses the thresholds.
.subckt clkgen_schmitt Y A VDD VSS
XMP1 pm A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 Y  A  pm  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 VSS Y pm  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 nm A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 Y  A  nm  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 VDD Y nm  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkgen_schmitt
