* ==============================================================================
* codalift: top level of the regulated voltage doubler
* ==============================================================================

.subckt codalift VDD VSS CLK VREF RAIL

* --- Clock and rail sensing ---------------------------------------------------
* windows CKA/CKB, register pulse CK2, strobe CKS
Xclk   VDD  VSS  CLK  CKA  CKB  CK2  CKS  clkgen
* each comparator with its own reference node
Xdiv   RAIL VREF VSS  T275 T280 T285 R275 R280 R285 divider

* --- Comparators --------------------------------------------------------------
* OUT = 1 when the rail is above that threshold
Xc275  VDD  VSS  CKS  T275 R275 C275 strongarm
Xc280  VDD  VSS  CKS  T280 R280 C280 strongarm
Xc285  VDD  VSS  CKS  T285 R285 C285 strongarm

* --- Warm-up, bias and segment control ----------------------------------------
* WARM = 1 until VDD passes 1.5 V
Xwarm  VDD  VSS  VREF WARM warmup
* IBA, IBB: currents into the sides' mirror diodes
Xbias  VDD  VSS  VREF IBA IBB  bias
* kit standard cells, build/seg_ctrl.spice
Xseg   VDD  VSS  CK2  WARM C275 C280 C285 EN1 EN2 EN3 EN4 HOLD seg_ctrl

* --- Pump core ----------------------------------------------------------------
Xpump  VDD  VSS  RAIL CKA  CKB  EN1  EN2  EN3  EN4  HOLD IBA IBB pump_core

* --- Estimated wire loads -----------------------------------------------------
* about 0.2 fF/um over routes of 50..150 um
CwEN1  EN1  VSS  20f
CwEN2  EN2  VSS  20f
CwEN3  EN3  VSS  20f
CwEN4  EN4  VSS  20f
CwHOLD HOLD VSS  20f
CwC275 C275 VSS  10f
CwC280 C280 VSS  10f
CwC285 C285 VSS  10f
CwWARM WARM VSS  10f
CwIBA  IBA  VSS  20f
CwIBB  IBB  VSS  20f
.ends codalift
