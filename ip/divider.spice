* ==============================================================================
* divider: compensated rail divider and comparator references
* ==============================================================================

.subckt divider RAIL VREF VSS T275 T280 T285 R275 R280 R285

* --- Resistive string ---------------------------------------------------------
* Each unit is its own instance, for its own mismatch draw.
* 62 bottom units, VSS to T285
XRB1  sb1  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB2  sb2  sb1  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB3  sb3  sb2  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB4  sb4  sb3  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB5  sb5  sb4  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB6  sb6  sb5  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB7  sb7  sb6  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB8  sb8  sb7  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB9  sb9  sb8  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB10 sb10 sb9  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB11 sb11 sb10 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB12 sb12 sb11 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB13 sb13 sb12 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB14 sb14 sb13 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB15 sb15 sb14 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB16 sb16 sb15 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB17 sb17 sb16 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB18 sb18 sb17 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB19 sb19 sb18 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB20 sb20 sb19 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB21 sb21 sb20 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB22 sb22 sb21 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB23 sb23 sb22 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB24 sb24 sb23 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB25 sb25 sb24 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB26 sb26 sb25 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB27 sb27 sb26 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB28 sb28 sb27 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB29 sb29 sb28 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB30 sb30 sb29 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB31 sb31 sb30 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB32 sb32 sb31 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB33 sb33 sb32 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB34 sb34 sb33 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB35 sb35 sb34 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB36 sb36 sb35 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB37 sb37 sb36 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB38 sb38 sb37 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB39 sb39 sb38 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB40 sb40 sb39 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB41 sb41 sb40 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB42 sb42 sb41 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB43 sb43 sb42 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB44 sb44 sb43 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB45 sb45 sb44 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB46 sb46 sb45 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB47 sb47 sb46 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB48 sb48 sb47 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB49 sb49 sb48 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB50 sb50 sb49 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB51 sb51 sb50 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB52 sb52 sb51 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB53 sb53 sb52 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB54 sb54 sb53 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB55 sb55 sb54 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB56 sb56 sb55 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB57 sb57 sb56 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB58 sb58 sb57 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB59 sb59 sb58 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB60 sb60 sb59 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB61 sb61 sb60 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRB62 T285 sb61 VSS sky130_fd_pr__res_high_po_1p41 l=40

* between the taps: unit width, ratio lengths
XRA  T280 T285 VSS sky130_fd_pr__res_high_po_1p41 l=44.415
XRBT T275 T280 VSS sky130_fd_pr__res_high_po_1p41 l=46.074

* 83 top units, T275 to RAIL
XRT1  st1  T275 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT2  st2  st1  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT3  st3  st2  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT4  st4  st3  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT5  st5  st4  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT6  st6  st5  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT7  st7  st6  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT8  st8  st7  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT9  st9  st8  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT10 st10 st9  VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT11 st11 st10 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT12 st12 st11 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT13 st13 st12 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT14 st14 st13 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT15 st15 st14 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT16 st16 st15 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT17 st17 st16 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT18 st18 st17 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT19 st19 st18 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT20 st20 st19 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT21 st21 st20 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT22 st22 st21 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT23 st23 st22 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT24 st24 st23 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT25 st25 st24 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT26 st26 st25 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT27 st27 st26 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT28 st28 st27 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT29 st29 st28 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT30 st30 st29 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT31 st31 st30 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT32 st32 st31 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT33 st33 st32 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT34 st34 st33 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT35 st35 st34 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT36 st36 st35 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT37 st37 st36 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT38 st38 st37 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT39 st39 st38 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT40 st40 st39 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT41 st41 st40 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT42 st42 st41 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT43 st43 st42 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT44 st44 st43 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT45 st45 st44 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT46 st46 st45 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT47 st47 st46 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT48 st48 st47 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT49 st49 st48 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT50 st50 st49 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT51 st51 st50 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT52 st52 st51 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT53 st53 st52 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT54 st54 st53 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT55 st55 st54 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT56 st56 st55 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT57 st57 st56 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT58 st58 st57 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT59 st59 st58 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT60 st60 st59 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT61 st61 st60 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT62 st62 st61 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT63 st63 st62 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT64 st64 st63 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT65 st65 st64 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT66 st66 st65 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT67 st67 st66 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT68 st68 st67 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT69 st69 st68 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT70 st70 st69 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT71 st71 st70 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT72 st72 st71 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT73 st73 st72 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT74 st74 st73 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT75 st75 st74 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT76 st76 st75 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT77 st77 st76 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT78 st78 st77 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT79 st79 st78 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT80 st80 st79 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT81 st81 st80 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT82 st82 st81 VSS sky130_fd_pr__res_high_po_1p41 l=40
XRT83 RAIL st82 VSS sky130_fd_pr__res_high_po_1p41 l=40

* --- Capacitive divider -------------------------------------------------------
* Ca = k x 3.0 pF + D, Cb = 3.0 pF - Ca; D feeds the string's lag at a ramping rail
* T275: k = 1.2/2.75 = 0.436364, D = 198.0 fF: Ca = 1507.1 fF, Cb = 1492.9 fF
XCA275 T275 RAIL sky130_fd_pr__cap_mim_m3_1 w=29.81 l=25
XCB275 T275 VSS  sky130_fd_pr__cap_mim_m3_1 w=29.53 l=25
* T280: k = 1.2/2.80 = 0.428571, D = 37.0 fF: Ca = 1322.7 fF, Cb = 1677.3 fF
XCA280 T280 RAIL sky130_fd_pr__cap_mim_m3_1 w=26.15 l=25
XCB280 T280 VSS  sky130_fd_pr__cap_mim_m3_1 w=33.20 l=25
* T285: k = 1.2/2.85 = 0.421053, D = 90.0 fF: Ca = 1353.2 fF, Cb = 1646.8 fF
XCA285 T285 RAIL sky130_fd_pr__cap_mim_m3_1 w=26.75 l=25
XCB285 T285 VSS  sky130_fd_pr__cap_mim_m3_1 w=32.59 l=25

* --- Reference nodes ----------------------------------------------------------
* 1.03 Mohm x 3.0 pF: the taps' settling time constant, so kickback settles alike.
XRR275  R275 VREF VSS sky130_fd_pr__res_high_po_0p35 l=1105.1
XCRA275 R275 VSS      sky130_fd_pr__cap_mim_m3_1     w=29.81 l=25
XCRB275 R275 VSS      sky130_fd_pr__cap_mim_m3_1     w=29.53 l=25
XRR280  R280 VREF VSS sky130_fd_pr__res_high_po_0p35 l=1105.1
XCRA280 R280 VSS      sky130_fd_pr__cap_mim_m3_1     w=26.15 l=25
XCRB280 R280 VSS      sky130_fd_pr__cap_mim_m3_1     w=33.20 l=25
XRR285  R285 VREF VSS sky130_fd_pr__res_high_po_0p35 l=1105.1
XCRA285 R285 VSS      sky130_fd_pr__cap_mim_m3_1     w=26.75 l=25
XCRB285 R285 VSS      sky130_fd_pr__cap_mim_m3_1     w=32.59 l=25

.ends divider
