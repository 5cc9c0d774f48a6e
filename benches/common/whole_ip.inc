* Bench surroundings shared by the whole-IP decks (regulate, startup, loadstep).
* Included by each deck; the deck itself sets VDD (node VDDS behind 1 ohm into
* VDD) and the sink's reference current Iref (from its own source into IREF, never from VDD).
*
* CLK: a 0..VDD square at {fclk}, 1 ns edges, behind 200 ohm (the sensor's clock
* driver, on the same supply: its high level follows the bench supply VDDS, so
* the clock rises with VDD at start-up and rides the supply square of loadstep).
* Bench-side only (outside the IP): a unit square times the supply.
Vclku CLKU 0 PULSE(0 1 0 1n 1n {0.5/fclk-1n} {1/fclk})
Bclk CLKS 0 V = v(VDDS) * v(CLKU)
Rclk CLKS CLK 200
* VREF: {vref} behind 5 kohm (the sensor's reference buffer output impedance)
Vref VREFS 0 {vref}
Rref VREFS VREF 5k
* Supply: 1 ohm of source and wiring resistance
Rdd VDDS VDD 1
* The IP
Xdut VDD 0 CLK VREF RAIL codalift
* The pixel array: 200 pF on the rail (outside the IP)
Crail RAIL 0 200p
* Load: an nfet_g5v0d10v5 1:1 mirror sinking Iref from the rail; Vsink is an
* ammeter (0 V) so the load power is the real sink current times the rail.
* w = 10, l = 2: long channel for output resistance; at 100 uA VGS is about 1.1 V.
Xms_d IREF IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
Xms_o SNK IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
Vsink RAIL SNK 0
