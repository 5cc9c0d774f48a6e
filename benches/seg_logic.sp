seg_logic: seg_ctrl as kit-cell transistors (build/seg_ctrl.spice, from `make`)
* ==============================================================================
* seg_logic: segment control codes and delays, kit cells
* ==============================================================================

* --- Supply and clock ---------------------------------------------------------
Vdd VDDS 0   {vdd}
Rdd VDDS VDD 1
* 1.5 ns pulses like CK2, edge k at 5 ns + k x 25 ns
Vclk CLKS 0   PULSE(0 {vdd} 5n 0.2n 0.2n 1.5n 25n)
Rclk CLKS CLK 100

* --- Inputs -------------------------------------------------------------------
* inputs change 12.5 ns after an edge
* warm: 0 from 67.5 to 267.5 ns
Vwarm WARMS 0    PWL(0 {vdd} 67.5n {vdd} 67.7n 0 267.5n 0 267.7n {vdd})
Rwarm WARMS WARM 1k
* c275: 1 from 117.5 to 192.5 ns (codes 001, 011, 111)
Vc275 C275S 0    PWL(0 0 117.5n 0 117.7n {vdd} 192.5n {vdd} 192.7n 0)
Rc275 C275S C275 1k
* c280: 1 from 142.5 to 192.5 ns (011, 111) and from 217.5 to 242.5 ns (010)
Vc280 C280S 0 PWL(0 0 142.5n 0 142.7n {vdd} 192.5n {vdd} 192.7n 0
+ 217.5n 0 217.7n {vdd} 242.5n {vdd} 242.7n 0)
Rc280 C280S C280 1k
* c285: 1 from 167.5 to 217.5 ns (111, 100)
Vc285 C285S 0    PWL(0 0 167.5n 0 167.7n {vdd} 217.5n {vdd} 217.7n 0)
Rc285 C285S C285 1k

* --- Segment control ----------------------------------------------------------
X1  VDD  0 CLK WARM C275 C280 C285 EN1 EN2 EN3 EN4 HOLD seg_ctrl
* the extracted pump core's load (en_load at tt) and 20 fF of top-level wire
CL1 EN1  0 72f
CL2 EN2  0 74f
CL3 EN3  0 72f
CL4 EN4  0 68f
CLH HOLD 0 89f

* bench-side readers: enable code and hold as numbers
Bcode code  0 V='u(v(EN1)-{vdd/2}) + 2*u(v(EN2)-{vdd/2}) + 4*u(v(EN3)-{vdd/2}) + 8*u(v(EN4)-{vdd/2})'
Bhold holdn 0 V='u(v(HOLD)-{vdd/2})'

.save v(CLK) v(WARM) v(EN1) v(EN2) v(EN3) v(EN4) v(HOLD) v(code) v(holdn) i(Vdd)
.tran 50p 290n

* --- Codes --------------------------------------------------------------------
* warm = 1: reset whatever the inputs say (expect 0 and 1)
.meas tran en_code_warm find v(code) at=60n
.meas tran hold_warm    find v(holdn) at=60n
* first edge after warm falls (edge 3, 80 ns): expect hold 1, code 0
.meas tran hold_after_1    find v(holdn) at=100n
.meas tran en_code_after_1 find v(code) at=100n
* second edge (edge 4, 105 ns): expect hold 0, code 15 (000: all four)
.meas tran hold_after_2 find v(holdn) at=125n
.meas tran en_code_s1   find v(code) at=125n
* expect 3 (001), 1 (011), 0 (111), 0 (100, inconsistent), 1 (010, inconsistent), 15 (000)
.meas tran en_code_s2 find v(code) at=150n
.meas tran en_code_s3 find v(code) at=175n
.meas tran en_code_s4 find v(code) at=200n
.meas tran en_code_s5 find v(code) at=225n
.meas tran en_code_s6 find v(code) at=250n
.meas tran en_code_s7 find v(code) at=265n
* warm back to 1 at 267.5 ns, between edges: expect code 0 and hold 1 at once
.meas tran en_code_rewarm find v(code) at=275n
.meas tran hold_rewarm    find v(holdn) at=275n

* --- Delays -------------------------------------------------------------------
* clk at the cell's pin to each output's mid-swing
.meas tran d_en1_r        trig v(CLK) val={vdd/2} rise=5 targ v(EN1) val={vdd/2} rise=1
.meas tran d_en4_r        trig v(CLK) val={vdd/2} rise=5 targ v(EN4) val={vdd/2} rise=1
.meas tran d_en3_f        trig v(CLK) val={vdd/2} rise=6 targ v(EN3) val={vdd/2} fall=1
.meas tran d_en4_f        trig v(CLK) val={vdd/2} rise=6 targ v(EN4) val={vdd/2} fall=1
.meas tran d_en2_f        trig v(CLK) val={vdd/2} rise=7 targ v(EN2) val={vdd/2} fall=1
.meas tran d_en1_f        trig v(CLK) val={vdd/2} rise=8 targ v(EN1) val={vdd/2} fall=1
.meas tran d_hold_f       trig v(CLK) val={vdd/2} rise=5 targ v(HOLD) val={vdd/2} fall=1
.meas tran clk_to_en_ns   param='1e9*max(max(max(d_en1_r,d_en4_r),max(d_en3_f,d_en4_f)),max(d_en2_f,d_en1_f))'
.meas tran clk_to_hold_ns param='1e9*d_hold_f'
* warm to en falling (asynchronous reset at 267.5 ns)
.meas tran d_warm_en     trig v(WARM) val={vdd/2} rise=1 targ v(EN1) val={vdd/2} fall=2
.meas tran warm_to_en_ns param='1e9*d_warm_en'
* supply current over the walk (clocked, 40 MHz of edges)
.meas tran idd_ua avg par('-i(Vdd)*1e6') from=80n to=265n
.end
