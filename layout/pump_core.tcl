# ==============================================================================
# pump_core: layout of the charge-pump core
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
drc off

# ------------------------------------------------------------------------------
# Device entries
# ------------------------------------------------------------------------------

# finger width on the 10 nm grid
proc finger {W nf} { return [format %g [expr {round(100.0 * $W / $nf) / 100.0}]] }

# one schematic device of total width W: fingers for L >= 0.5, else nf copies
proc mos {name type W L nf nets} {
    set items {}
    if {$L < 0.5 && $nf > 1} {
        for {set i 1} {$i <= $nf} {incr i} {
            lappend items [list $name$i mos [list sky130_fd_pr__$type [finger $W $nf] $L 1] $nets {}]
        }
    } else {
        lappend items [list $name mos [list sky130_fd_pr__$type [finger $W $nf] $L $nf] $nets {}]
    }
    return $items
}

# isolated p-well: the items inside a deep n-well ring tied to net
proc dnw {items net} {
    set out {}
    foreach item $items { lappend out [lreplace $item 4 4 [list dnw $net]] }
    return $out
}

# ------------------------------------------------------------------------------
# Driver segment (drawn once, four a side)
# ------------------------------------------------------------------------------

pc::row pump_core_seg [concat \
    [pc::nand2 xn selb DRV EN VDD VSS 0.84 0.84] \
    [pc::inv xi1 s1  selb VDD VSS 0.42 0.84 0.15] \
    [pc::inv xi2 s2b s1   VDD VSS 0.65 1.3  0.15] \
    [pc::inv xi3 s3  s2b  VDD VSS 1    2    0.15] \
    [pc::inv xi4 swg s3   VDD VSS 1.5  3    0.15] \
    [mos xcs pfet_01v8 125 1    12 {csd IBP VDD VDD}] \
    [mos xsw pfet_01v8 20  0.15 2  {B swg csd VDD}] \
] {VDD VSS DRV EN IBP B}

# ------------------------------------------------------------------------------
# One side: window logic, pull-down, boost driver, level shifter, switches
# ------------------------------------------------------------------------------

set side_ports {VDD VSS RAIL VH CKW CKO EN1 EN2 EN3 EN4 HOLDB IBP T GN B BST MPG MPGO CPD RLOW}

pc::row pump_core_window [concat \
    [pc::nand3 xg1 drvb CKW EN1 HOLDB VDD VSS 3 3] \
    [pc::inv xg2 drv  drvb VDD VSS 2 4 0.15] \
    [pc::inv xg3 d1b  drv  VDD VSS 1    2    0.15] \
    [pc::inv xg4 d2   d1b  VDD VSS 0.65 1.3  0.15] \
    [pc::inv xg5 d3b  d2   VDD VSS 0.42 0.84 0.15] \
    [pc::inv xg6 d4   d3b  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xg7 d5b  d4   VDD VSS 0.42 0.84 0.15] \
    [mos xcd pfet_01v8 2.6 1 1 {IBP IBP VDD VDD}] \
] {VDD VSS CKW EN1 HOLDB drvb drv d5b IBP}

pc::row pump_core_detect [concat \
    [mos xmd  pfet_g5v0d10v5 4    0.5  1 {mdx MPG VH VH}] \
    [mos xmk  nfet_05v0_nvt  1    1    1 {mdx VDD dd VSS}] \
    [mos xmq1 nfet_01v8      0.42 0.15 1 {dd drvb mq VSS}] \
    [mos xmq2 nfet_01v8      0.42 0.75 1 {mq VDD VSS VSS}] \
    [pc::inv xi1  dn    dd    VDD VSS 0.42 0.84 0.15] \
    [pc::inv xi2  dn1   dn    VDD VSS 0.42 0.84 1] \
    [pc::inv xi3  dnd   dn1   VDD VSS 0.42 0.84 1] \
    [pc::inv xbd1 pdgdb pdg   VDD VSS 0.42 0.84 0.5] \
    [pc::inv xbd2 pdgd  pdgdb VDD VSS 0.42 0.84 0.5] \
] {VDD VSS VH MPG drvb dnd pdg pdgd}

pc::row pump_core_rise [concat \
    [mos xbp  pfet_01v8      0.84 0.15 1 {bsp d6 VDD VDD}] \
    [mos xbq  pfet_01v8      0.84 0.15 1 {bsn RLOW bsp VDD}] \
    [mos xbs2 nfet_g5v0d10v5 0.84 0.5  1 {bsn B VSS VSS}] \
    [mos xbs4 nfet_01v8      0.42 0.15 1 {bsn RLOW VSS VSS}] \
    [pc::inv xbi bhl bsn VDD VSS 0.42 0.84 0.15] \
    [pc::nand2 xpr pmr  CKW  drvb VDD VSS 0.42 0.42] \
    [pc::nand2 xps pmp  drvb pmpb VDD VSS 0.42 0.42] \
    [pc::nand2 xpb pmpb pmr  pmp  VDD VSS 0.42 0.42] \
    [pc::inv xg8 d6  d5b  VDD VSS 0.84 1.68 0.15] \
] {VDD VSS B d6 bhl RLOW CKW drvb pmp d5b}

pc::row pump_core_pulldown [concat \
    [pc::nand2 xpd1 pdgb drvb dnd VDD VSS 0.84 0.84] \
    [pc::inv xpd2 pdg pdgb VDD VSS 3 6 0.15] \
    [mos xpd nfet_01v8 14 0.15 2 {B pdg VSS VSS}] \
    [pc::nand3 xbn bstb CKO pdgd pmp VDD VSS 0.84 0.84] \
    [pc::inv xbi BST bstb VDD VSS 4 8 0.15] \
    [pc::nand2 xg9 CPD d6 bhl VDD VSS 6 6] \
] {VDD VSS drvb dnd pdg pdgd CKO B BST d5b d6 CPD bhl pmp}

pc::row pump_core_switch [concat \
    [mos xmp  pfet_g5v0d10v5 60 0.5 6 {RAIL MPG T wl}] \
    [mos xmw1 pfet_g5v0d10v5 2  0.5 1 {wl RAIL T wl}] \
    [mos xmw2 pfet_g5v0d10v5 2  0.5 1 {wl T RAIL wl}] \
    [mos xrg  pfet_g5v0d10v5 2  0.5 1 {MPG MPGO VH VH}] \
    [mos xrh  pfet_g5v0d10v5 4  0.5 1 {MPG d6 VH VH}] \
    [mos xdt  nfet_05v0_nvt  10 1   2 {VDD VDD T VSS}] \
    [dnw [mos xmn nfet_g5v0d10v5 80 0.5 8 {T GN VDD VDD}] VH] \
] {VDD VSS RAIL VH T GN MPG MPGO d6}

# the reservoir unit sits below each side's rows
set vhc_region 23.4
set core_height 222.0

pc::column pump_core_side {
    {pump_core_switch   {}}
    {pump_core_pulldown {}}
    {pump_core_detect   {}}
    {pump_core_rise     {}}
    {pump_core_window   {}}
    {pump_core_seg {DRV drv EN EN1}}
    {pump_core_seg {DRV drv EN EN2}}
    {pump_core_seg {DRV drv EN EN3}}
    {pump_core_seg {DRV drv EN EN4}}
} $side_ports $vhc_region $core_height

# ------------------------------------------------------------------------------
# Shared: enable buffers, HOLD inverter, gate precharge, rail diode, VH selector
# ------------------------------------------------------------------------------

set shared_ports {VDD VSS RAIL VH HOLD HOLDB GNA GNB EN1 EN2 EN3 EN4 EN1I EN2I EN3I EN4I cmpb}

pc::row pump_core_enable [concat \
    [pc::inv xeb1 en1n EN1  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed1 EN1I en1n VDD VSS 2    4    0.15] \
    [pc::inv xeb2 en2n EN2  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed2 EN2I en2n VDD VSS 2    4    0.15] \
    [pc::inv xeb3 en3n EN3  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed3 EN3I en3n VDD VSS 2    4    0.15] \
    [pc::inv xeb4 en4n EN4  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed4 EN4I en4n VDD VSS 2    4    0.15] \
] {VDD VSS EN1 EN2 EN3 EN4 EN1I EN2I EN3I EN4I}

pc::row pump_core_hold [concat \
    [pc::inv xhi HOLDB HOLD VDD VSS 0.65 1.3 0.15] \
    [mos xdr nfet_05v0_nvt 20 1 4 {VDD VDD RAIL VSS}] \
    [dnw [mos xmga nfet_g5v0d10v5 2 0.5 1 {GNA GNB VDD VDD}] VH] \
    [dnw [mos xmgb nfet_g5v0d10v5 2 0.5 1 {GNB GNA VDD VDD}] VH] \
] {VDD VSS RAIL VH HOLD HOLDB GNA GNB}

pc::row pump_core_reference [concat \
    [mos xm0 pfet_g5v0d10v5 4 1 1 {nb nb VDD VDD}] \
    [mos xm2 pfet_g5v0d10v5 4 1 1 {nr nb VDD VDD}] \
    [list [list xr0 res {sky130_fd_pr__res_high_po_0p35 15 20} {nb VSS} {}]] \
] {VDD VSS nr nb}

# cmp stays inside this row: 41 fF of wiring between rows delayed the crossing
pc::row pump_core_compare [concat \
    [mos xn1 nfet_g5v0d10v5 2    2   1 {nr nr VSS VSS}] \
    [mos xn4 nfet_g5v0d10v5 1    0.5 1 {hys cmpb VSS VSS}] \
    [mos xn3 nfet_g5v0d10v5 0.42 6   1 {cmp nr hys VSS}] \
    [mos xn2 nfet_g5v0d10v5 1.5  2   1 {cmp nr VSS VSS}] \
    [mos xhs nfet_g5v0d10v5 0.42 2   1 {cmp HOLD VSS VSS}] \
    [pc::hvinv xi1 cmpb cmp VH VSS 1 2 0.5] \
    [mos xm1 pfet_g5v0d10v5 4 1 1 {cmp nb RAIL RAIL}] \
] {VSS RAIL VH HOLD nr nb cmpb}

pc::row pump_core_select [concat \
    [pc::hvinv xi2 cmpbb cmpb VH VSS 1 2 0.5] \
    [mos xsr pfet_g5v0d10v5 60 0.5 6 {VH cmpb RAIL VH}] \
    [mos xsd pfet_g5v0d10v5 60 0.5 6 {VH cmpbb VDD VH}] \
] {VDD VSS RAIL VH cmpb}

pc::column pump_core_shared {
    {pump_core_enable    {}}
    {pump_core_hold      {}}
    {pump_core_reference {}}
    {pump_core_compare   {}}
    {pump_core_select    {}}
} $shared_ports 0.0 $core_height

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

pc::capblock pump_core_pumpcap 30 30 4 7
pc::capblock pump_core_boostcap 22 22 1 2
pc::capblock pump_core_vhcap 22 22 1 1
pc::capblock pump_core_mpgcap 22 22 2 1

# ------------------------------------------------------------------------------
# Floorplan: pump array A | side A | shared | side B (mirrored) | pump array B
# ------------------------------------------------------------------------------

cellname create pump_core
load pump_core

lassign $pc::col(pump_core_pumpcap) pump_w pump_h pump_x pump_rows pump_ear
lassign $pc::col(pump_core_side) side_w side_h side_spines side_bbox side_top
lassign $pc::col(pump_core_shared) shared_w shared_h shared_spines shared_bbox shared_top
lassign $pc::col(pump_core_boostcap) boost_w boost_h boost_x boost_rows boost_ear
lassign $pc::col(pump_core_vhcap) vhc_w vhc_h vhc_x vhc_rows vhc_ear
lassign $pc::col(pump_core_mpgcap) mpc_w mpc_h mpc_x mpc_rows mpc_ear

set gap 2.0
set x_pump_a 0.0
set x_side_a [expr {$pump_w + $gap}]
set x_shared [expr {$x_side_a + $side_w + $gap}]
set x_side_b [expr {$x_shared + $shared_w + $gap + $side_w}]
set x_pump_b [expr {$x_side_b + $gap + $pump_w}]
set core_width $x_pump_b

# mirrored cells: origin at the right edge, x runs leftwards
pc::place pump_core_pumpcap $x_pump_a 0
pc::place pump_core_side    $x_side_a 0
pc::place pump_core_shared  $x_shared 0
pc::place pump_core_side    $x_side_b 0 h
pc::place pump_core_pumpcap $x_pump_b 0 h

# boost capacitors above the shared rows, a reservoir unit below each side's rows
set x_boost [expr {$x_shared + 1.0}]
set y_boost_a [expr {$shared_top + 1.0}]
set y_boost_b [expr {$y_boost_a + $boost_h + 2.0}]
set x_vhc_a [expr {$x_side_a + 1.0}]
set x_vhc_b [expr {$x_side_b - 1.0}]
pc::place pump_core_boostcap $x_boost $y_boost_a
pc::place pump_core_boostcap $x_boost $y_boost_b
pc::place pump_core_vhcap    $x_vhc_a 0
pc::place pump_core_vhcap    $x_vhc_b 0 h

# MP gate coupling MIMs above each side's rows, left of its spines
set y_mpc [expr {$side_top + 1.0}]
if {$y_mpc + $mpc_h > $core_height} { error "pump_core: the MP gate MIMs overflow the core" }
set x_mpc_a [expr {$x_side_a + 1.0}]
set x_mpc_b [expr {$x_side_b - 1.0}]
pc::place pump_core_mpgcap $x_mpc_a $y_mpc
pc::place pump_core_mpgcap $x_mpc_b $y_mpc h

# ------------------------------------------------------------------------------
# Straps (metal5): net, y, width, spines, top plates, bottom-plate ears
# ------------------------------------------------------------------------------

proc spine {spines name x0 dir} {
    return [expr {$x0 + $dir * [dict get $spines $name]}]
}

proc row_centre {rows i y0} {
    return [expr {$y0 + ([lindex $rows $i 0] + [lindex $rows $i 1]) / 2.0}]
}

set a $x_side_a
set b $x_side_b
set s $x_shared
set boost_top [expr {$x_boost + [lindex $boost_x 0]}]
set boost_ear [expr {$x_boost + $boost_ear}]
set straps [list \
    [list vh    [row_centre $vhc_rows 0 0] 1.6 \
        [list [spine $side_spines VH $a 1] [spine $side_spines VH $b -1] [spine $shared_spines VH $s 1]] \
        [list [expr {$x_vhc_a + [lindex $vhc_x 0]}] [expr {$x_vhc_b - [lindex $vhc_x 0]}]] {}] \
    [list VSS   18.5 3.2 \
        [list [spine $side_spines VSS $a 1] [spine $side_spines VSS $b -1] [spine $shared_spines VSS $s 1]] \
        {} [list [expr {$x_vhc_a + $vhc_ear}] [expr {$x_vhc_b - $vhc_ear}]]] \
    [list gn_a  [row_centre $boost_rows 0 $y_boost_a] 1.6 \
        [list [spine $side_spines GN $a 1] [spine $shared_spines GNA $s 1]] [list $boost_top] {}] \
    [list bst_a [row_centre $boost_rows 1 $y_boost_a] 1.6 \
        [list [spine $side_spines BST $a 1]] {} [list $boost_ear]] \
    [list gn_b  [row_centre $boost_rows 0 $y_boost_b] 1.6 \
        [list [spine $side_spines GN $b -1] [spine $shared_spines GNB $s 1]] [list $boost_top] {}] \
    [list bst_b [row_centre $boost_rows 1 $y_boost_b] 1.6 \
        [list [spine $side_spines BST $b -1]] {} [list $boost_ear]] \
    [list t_a   [row_centre $pump_rows 3 0] 3.2 [list [spine $side_spines T $a 1]] \
        [lmap x $pump_x {expr {$x_pump_a + $x}}] {}] \
    [list t_b   [row_centre $pump_rows 2 0] 3.2 [list [spine $side_spines T $b -1]] \
        [lmap x $pump_x {expr {$x_pump_b - $x}}] {}] \
    [list mpg_a [expr {[row_centre $mpc_rows 0 $y_mpc] + 6.0}] 1.6 \
        [list [spine $side_spines MPG $a 1] [spine $side_spines MPGO $b -1]] \
        [lmap x $mpc_x {expr {$x_mpc_a + $x}}] {}] \
    [list mpg_b [expr {[row_centre $mpc_rows 0 $y_mpc] + 2.5}] 1.6 \
        [list [spine $side_spines MPG $b -1] [spine $side_spines MPGO $a 1]] \
        [lmap x $mpc_x {expr {$x_mpc_b - $x}}] {}] \
    [list cpd_a [expr {[row_centre $mpc_rows 0 $y_mpc] - 1.0}] 1.6 \
        [list [spine $side_spines CPD $a 1]] {} [list [expr {$x_mpc_a + $mpc_ear}]]] \
    [list cpd_b [expr {[row_centre $mpc_rows 0 $y_mpc] - 4.5}] 1.6 \
        [list [spine $side_spines CPD $b -1]] {} [list [expr {$x_mpc_b - $mpc_ear}]]] \
]

# the other straps take the lowest free levels
proc free_level {straps y width} {
    while 1 {
        set clear 1
        foreach strap $straps {
            lassign $strap net ys ws
            if {abs($ys - $y) < ($ws + $width) / 2.0 + 1.7} { set clear 0; break }
        }
        if {$clear} { return $y }
        set y [expr {$y + 0.5}]
    }
}

foreach {net width sa sb sh ears} [list \
    bp_a  3.2 B     {}    {}    [list [expr {$x_pump_a + $pump_ear}]] \
    bp_b  3.2 {}    B     {}    [list [expr {$x_pump_b - $pump_ear}]] \
    VDD   3.2 VDD   VDD   VDD   {} \
    RAIL  3.2 RAIL  RAIL  RAIL  {} \
    HOLD  1.6 {}    {}    HOLD  {} \
    holdb 1.6 HOLDB HOLDB HOLDB {} \
    CKA   1.6 CKW   CKO   {}    {} \
    CKB   1.6 CKO   CKW   {}    {} \
    EN1   1.6 {}    {}    EN1   {} \
    EN2   1.6 {}    {}    EN2   {} \
    EN3   1.6 {}    {}    EN3   {} \
    EN4   1.6 {}    {}    EN4   {} \
    en1i  1.6 EN1   EN1   EN1I  {} \
    en2i  1.6 EN2   EN2   EN2I  {} \
    en3i  1.6 EN3   EN3   EN3I  {} \
    en4i  1.6 EN4   EN4   EN4I  {} \
    IBA   1.6 IBP   {}    {}    {} \
    IBB   1.6 {}    IBP   {}    {} \
    rlow  1.6 RLOW  RLOW  cmpb  {} \
] {
    set xs {}
    if {$sa ne ""} { lappend xs [spine $side_spines $sa $a 1] }
    if {$sb ne ""} { lappend xs [spine $side_spines $sb $b -1] }
    if {$sh ne ""} { lappend xs [spine $shared_spines $sh $s 1] }
    lappend straps [list $net [free_level $straps 30.0 $width] $width $xs {} $ears]
}

# ports that the level above reaches: label each on its strap
set port_order {VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB}

foreach strap $straps {
    lassign $strap net y width spines plates ears
    set xs [concat $spines $plates $ears]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    if {[lsearch $port_order $net] >= 0} { set x2 [expr {max($x2, $x1 + 12.0)}] }
    pc::hwire m5 $y $x1 $x2 $width
    foreach x $spines {
        pc::via via4 $x $y
    }
    foreach x $plates { pc::via via4 $x $y }
    foreach x $ears {
        pc::rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        pc::via via3 $x $y
        pc::via via4 $x $y
    }
    set i [lsearch $port_order $net]
    if {$i >= 0} {
        pc::setbox [expr {$x1 + 0.5}] [expr {$y - 0.5}] [expr {$x1 + 1.5}] [expr {$y + 0.5}]
        label $net c m5
        port make [expr {$i + 1}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts [format "pump_core: %.1f x %.1f um = %.0f um2" $core_width $core_height \
    [expr {$core_width * $core_height}]]
writeall force
gds write pump_core.gds
quit -noprompt
