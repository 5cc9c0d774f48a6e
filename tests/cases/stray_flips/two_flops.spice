* ==============================================================================
* two_flops: a two-flop netlist for the stray-flip tests
* ==============================================================================
.subckt two VDD VSS CLK WARM EN1
X1_clkinv_1 WARM VSS VSS VDD VDD n4 sky130_fd_sc_hd__clkinv_1
X2_dfstp_1 CLK n5 n4 VSS VSS VDD VDD hold_q1 sky130_fd_sc_hd__dfstp_1
X3_dfrtp_1 CLK d1 n4 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__dfrtp_1
X4_conb_1 VSS VSS VDD VDD nc_HI n5 sky130_fd_sc_hd__conb_1
.ends two

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
.ends
