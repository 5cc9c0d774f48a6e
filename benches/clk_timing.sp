clk_timing: clkgen alone, CLK through 200 ohm with 1 ns edges, outputs loaded
* ==============================================================================
* clk_timing: clkgen window gap and pulse widths
* ==============================================================================

* --- Supply and clock ---------------------------------------------------------
Vdd  VDDS 0   {vdd}
Rdd  VDDS VDD 1
Vclk CLKS 0   PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk CLKS CLK 200

* --- Clock generator and its loads --------------------------------------------
X1 VDD 0 CLK CKA CKB CK2 CKS clkgen
* windows: segment gates, shifter and pull-down logic
CLA CKA 0 60f
CLB CKB 0 60f
* seven flop clocks
CL2  CK2  0    15f
* three StrongARM tails and resets
CLS  CKS  0    90f

.tran 20p 300n

* --- Edges --------------------------------------------------------------------
.meas tran t_clkr  when v(CLK)={vdd/2} rise=1 td=150n
.meas tran t_clkf  when v(CLK)={vdd/2} fall=1 td=150n
.meas tran t_cka_r when v(CKA)={vdd/2} rise=1 td=150n
.meas tran t_cka_f when v(CKA)={vdd/2} fall=1 td=150n
.meas tran t_ckb_r when v(CKB)={vdd/2} rise=1 td=150n
.meas tran t_ckb_f when v(CKB)={vdd/2} fall=2 td=150n
.meas tran t_ck2_r when v(CK2)={vdd/2} rise=1 td=150n
.meas tran t_ck2_f when v(CK2)={vdd/2} fall=1 td=150n
.meas tran t_cks_r when v(CKS)={vdd/2} rise=1 td=150n
.meas tran t_cks_f when v(CKS)={vdd/2} fall=1 td=150n

* --- Gaps, widths and current -------------------------------------------------
.meas tran gap_a_ns   param='(t_cka_r-t_clkr)*1e9'
.meas tran gap_b_ns   param='(t_ckb_r-t_clkf)*1e9'
.meas tran win_a_ns   param='(t_cka_f-t_cka_r)*1e9'
.meas tran win_b_ns   param='(t_ckb_f-t_ckb_r)*1e9'
.meas tran cks_w_ns   param='(t_cks_f-t_cks_r)*1e9'
.meas tran ck2_w_ns   param='(t_ck2_f-t_ck2_r)*1e9'
.meas tran cks_lag_ns param='(t_cks_r-t_ck2_r)*1e9'
.meas tran idd_ua     avg par('-i(Vdd)*1e6') from=100n to=300n
.end
