* ==============================================================================
* whole_ip: surroundings shared by the whole-IP benches
* ==============================================================================

* --- Clock --------------------------------------------------------------------
* Bench-side unit square times the supply, so CLK follows VDD at start-up and
* rides the supply square of loadstep.
Vclku CLKU 0   PULSE(0 1 0 1n 1n {0.5/fclk-1n} {1/fclk})
Bclk  CLKS 0   V = v(VDDS) * v(CLKU)
Rclk  CLKS CLK 200

* --- Reference and supply -----------------------------------------------------
Vref VREFS 0    {vref}
Rref VREFS VREF 5k
* source and wiring resistance
Rdd VDDS VDD 1

* --- IP and rail --------------------------------------------------------------
Xdut VDD 0 CLK VREF RAIL codalift
* pixel array
Crail RAIL 0 200p

* --- Load ---------------------------------------------------------------------
* 1:1 mirror sinking Iref; l=2 for output resistance
Xms_d IREF IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
Xms_o SNK  IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
* ammeter
Vsink RAIL SNK 0
