* groups: kit devices with known parallel copies
.subckt groups A B G VDD VSS
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X6 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X8 B A sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X9 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X10 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X11 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
X12 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
X13 VDD G A VSS sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X14 B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5 m=2
X15 VSS G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5 m=2
Cw1 A B 1e-15
Cw2 A B 1e-15
Cw3 G VSS 2.5e-16
.ends groups
