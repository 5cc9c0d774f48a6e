* codalift: top level of the Codalift regulated voltage doubler.
* Ports: VDD VSS CLK VREF RAIL
*   VDD   1.8 V supply (1.62..1.98 V)
*   CLK   20 MHz clock from the sensor, 0..VDD
*   VREF  1.2 V reference from the sensor (gates only, no DC current drawn)
*   RAIL  regulated 2.8 V output (2.70..2.90 V) into the pixel array's 200 pF
* Wires the leaf blocks; the whole-IP benches .include this file. It is never a
* listed cell: each leaf is listed in signoff/codalift.toml on its own.
*
* Loop, one CLK edge at a time (architecture, "Timing"): CK2 registers the three
* latched comparator decisions in seg_ctrl, which sets EN1..EN4 by priority;
* CKS then strobes the comparators anew; the next pump window (CKA or CKB)
* drives the enabled segments.

.subckt codalift VDD VSS CLK VREF RAIL
* clock: windows CKA/CKB, register pulse CK2, strobe CKS
Xclk VDD VSS CLK CKA CKB CK2 CKS clkgen
* rail sensing: compensated divider, each comparator with its own reference node
Xdiv RAIL VREF VSS T275 T280 T285 R275 R280 R285 divider
* comparators: OUT = 1 when the rail is above that threshold
Xc275 VDD VSS CKS T275 R275 C275 strongarm
Xc280 VDD VSS CKS T280 R280 C280 strongarm
Xc285 VDD VSS CKS T285 R285 C285 strongarm
* warm-up: WARM = 1 until VDD passes 1.5 V (100 mV hysteresis)
Xwarm VDD VSS VREF WARM warmup
* segment bias: IBP, a PMOS gate voltage referred to VDD, set by VREF over a resistor
Xbias VDD VSS VREF IBP bias
* segment control: kit standard cells (build/seg_ctrl.spice, from rtl/seg_ctrl.sv)
Xseg VDD VSS CK2 WARM C275 C280 C285 EN1 EN2 EN3 EN4 HOLD seg_ctrl
* pump core: two sides x four segments, shifters, switches, 2 x 50 pF
Xpump VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBP pump_core

* estimated wire loads between blocks (estimates until layout: about 0.2 fF/um,
* routes of 50..150 um across the block)
CwEN1 EN1 VSS 20f
CwEN2 EN2 VSS 20f
CwEN3 EN3 VSS 20f
CwEN4 EN4 VSS 20f
CwHOLD HOLD VSS 20f
CwC275 C275 VSS 10f
CwC280 C280 VSS 10f
CwC285 C285 VSS 10f
CwWARM WARM VSS 10f
CwIBP IBP VSS 20f
.ends codalift
