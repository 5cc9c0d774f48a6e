# ==============================================================================
# pump_core: hand floorplan of the charge-pump core
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
drc off

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# widths and pitches (um)
set track_w  0.34
set stub_w   0.26
set link_w   0.40
set link_p   0.80
set riser_w  0.40
set wide_w   2.60   ;# metal3 of a net that carries plate or switch current (6 via2 rows)
set wide_r   1.60   ;# its metal4 riser
set wide_s   4.80   ;# its metal5 strap
set space_m3 0.32

# via array over a rectangle: both metals and the cut layer (Magic cuts the squares)
proc via_array {layer x1 y1 x2 y2} {
    lassign $pc::metals($layer) lo hi
    pc::rect $lo $x1 $y1 $x2 $y2
    pc::rect $hi $x1 $y1 $x2 $y2
    pc::rect $layer $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Strips: gates side by side from the strip's origin, drains and sources up,
# gates down; each channel level holds the nets listed for it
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
    foreach item $items { lappend out [lreplace $item 4 4 [dict merge [lindex $item 4] [list dnw $net]]] }
    return $out
}

# a switch that carries plate current: a via1 column along each drain and source,
# a wide metal2 stub and a via2 array on its track
proc strong {items {stub 0.50}} {
    set out {}
    foreach item $items { lappend out [lreplace $item 4 4 [dict merge [lindex $item 4] [list strong $stub]]] }
    return $out
}

# strip: items placed left to right; top and bottom: channel levels, each a list of
# nets; leave: nets whose tracks run to the strip's right edge; wide: wide nets
proc strip {cell items top bottom leave {wide {}}} {
    global strips track_w stub_w link_w link_p wide_w space_m3
    set placed {}
    set x 0.6
    set dtop 0.0
    foreach item $items {
        lassign $item name kind params nets options
        set margin [expr {[dict exists $options dnw] ? 2.4 : 0.0}]
        # n-wells 1.27 um apart (2 um by a 5 V well); deep n-well 4.5 um from an n-well
        set well [string match *pfet* [lindex $params 0]]
        set hv   [regexp {g5v0|05v0} [lindex $params 0]]
        set deep [dict exists $options dnw]
        if {[info exists prev]} {
            lassign $prev pwell phv pdeep
            if {$well && $pwell}  { set x [expr {$x + (($hv || $phv) ? 2.0 : 0.7)}] }
            if {$hv != $phv}      { set x [expr {$x + 0.6}] }
            if {$deep || $pdeep}  { set x [expr {$x + 3.5}] }
            if {$deep && $pdeep}  { set x [expr {$x + 1.0}] }
        }
        set prev [list $well $hv $deep]
        if {$kind eq "mos"} {
            lassign $params type w l nf
            set args [list w $w l $l nf $nf topc 0 botc 1 viagt 100]
        } else {
            lassign $params type l nx
            set args [list l $l nx $nx snake 1]
        }
        set devcell [pc::device $type {*}$args]
        set geo [pc::geometry $type {*}$args]
        lassign [lindex [dict get $geo FIXED_BBOX] 0] bx1 by1 bx2 by2
        set ox [expr {$x + 0.6 + $margin - $bx1}]
        set oy [expr {$margin - $by1}]
        lappend placed [list $kind $devcell $geo $ox $oy $nets $options]
        set x [expr {$ox + $bx2 + $margin + 0.6}]
        set dtop [expr {max($dtop, $oy + $by2 + $margin)}]
    }

    cellname create $cell
    load $cell
    set terms {}
    foreach p $placed {
        lassign $p kind devcell geo ox oy nets options
        pc::place $devcell $ox $oy
        if {$kind eq "mos"} {
            pc::mos_extras $geo $ox $oy
            set roles {D G S B}
            set tl [pc::mos_terminals $geo]
        } else {
            pc::res_extras $geo $ox $oy
            set roles {A B}
            set tl [pc::res_terminals $geo]
        }
        set ylo {}
        if {[dict exists $options strong]} {
            set stripes {}
            foreach l {ndiffc pdiffc mvndiffc mvpdiffc} {
                if {[dict exists $geo $l]} { lappend stripes {*}[dict get $geo $l] }
            }
            foreach s [lsort -real -index 0 $stripes] {
                lassign $s x1 y1 x2 y2
                set xc [expr {$ox + ($x1 + $x2) / 2.0}]
                pc::rect m1 [expr {$xc - 0.13}] [expr {$oy + $y1 + 0.07}] [expr {$xc + 0.13}] [expr {$oy + $y2}]
                pc::rect via1 [expr {$xc - 0.13}] [expr {$oy + $y1 + 0.10}] [expr {$xc + 0.13}] [expr {$oy + $y2 - 0.03}]
                lappend ylo [expr {$oy + $y1 + 0.07}]
            }
        }
        set i 0
        foreach t $tl {
            lassign $t role tx ty side
            set lo ""
            if {($role eq "D" || $role eq "S") && [llength $ylo]} {
                set lo [list [lindex $ylo $i] [dict get $options strong]]
                incr i
            }
            lappend terms [list [lindex $nets [lsearch $roles $role]] \
                [expr {$ox + $tx}] [expr {$oy + $ty}] $side $lo]
        }
        if {[dict exists $options dnw]} {
            lassign [lindex [dict get $geo FIXED_BBOX] 0] bx1 by1 bx2 by2
            set d [list [expr {$ox + $bx1 - 1.8}] [expr {$oy + $by1 - 1.8}] \
                        [expr {$ox + $bx2 + 1.8}] [expr {$oy + $by2 + 1.8}]]
            pc::dnw $d
            lappend terms [list [dict get $options dnw] [expr {[lindex $d 0] + 0.9}] \
                [expr {[lindex $d 3] + 0.03}] top]
        }
    }
    set width [expr {$x + 0.6}]

    # levels: y of each net's track in each channel
    set ytrack [dict create]
    foreach side {top bottom} levels [list $top $bottom] {
        set y [expr {$side eq "top" ? $dtop + 0.8 : -1.3}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set prevw 0
        foreach level $levels {
            set w $track_w
            foreach net $level {
                if {$side eq "top" && [lsearch $wide $net] >= 0} { set w $wide_w }
            }
            if {$prevw > 0} { set y [expr {$y + $sign * ($prevw / 2.0 + $space_m3 + $w / 2.0)}] }
            foreach net $level { dict set ytrack [list $side $net] [list $y $w] }
            set prevw $w
        }
        set edge($side) [expr {$y + $sign * ($prevw / 2.0 + 0.4)}]
    }

    # spans of each net in each channel
    set span [dict create]
    foreach t $terms {
        lassign $t net tx ty side
        set key [list $side $net]
        if {![dict exists $ytrack $key]} { error "strip $cell: no $side level for $net" }
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] a b
            dict set span $key [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
        } else {
            dict set span $key [list $tx $tx]
        }
    }

    # links between the channels, near the middle of the net's terminals
    set taken {}
    set links [dict create]
    dict for {key xs} $span {
        lassign $key side net
        if {$side ne "top" || ![dict exists $span [list bottom $net]]} { continue }
        lassign $xs a1 a2
        lassign [dict get $span [list bottom $net]] b1 b2
        set lx [expr {(min($a1, $b1) + max($a2, $b2)) / 2.0}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach o $taken {
                if {abs($o - $lx) < $link_p} { set lx [expr {$o + $link_p}]; set moved 1 }
            }
        }
        lappend taken $lx
        dict set links $net $lx
        foreach s {top bottom} {
            lassign [dict get $span [list $s $net]] x1 x2
            dict set span [list $s $net] [list [expr {min($x1, $lx)}] [expr {max($x2, $lx)}]]
        }
    }
    if {[llength $taken]} { set width [expr {max($width, [tcl::mathfunc::max {*}$taken] + 0.8)}] }

    # tracks: leaving nets run to the right edge; nets sharing a level must not meet
    set tracks [dict create]
    dict for {key xs} $span {
        lassign $key side net
        lassign $xs x1 x2
        set x1 [expr {$x1 - 0.3}]
        set x2 [expr {$x2 + 0.3}]
        set exported 0
        if {[lsearch $leave $net] >= 0 && ($side eq "top" || ![dict exists $span [list top $net]])} {
            set x2 $width
            set exported 1
        }
        dict set span $key [list $x1 $x2]
        lassign [dict get $ytrack $key] y w
        pc::hwire m3 $y $x1 $x2 $w
        if {$exported} { dict lappend tracks $net [list $y $w $x2] }
    }
    dict for {key xs} $span {
        lassign $key side net
        lassign $xs x1 x2
        lassign [dict get $ytrack $key] y
        dict for {key2 xs2} $span {
            lassign $key2 side2 net2
            if {$side2 ne $side || $net2 eq $net} { continue }
            if {[lindex [dict get $ytrack $key2] 0] != $y} { continue }
            lassign $xs2 u1 u2
            if {$u1 < $x2 + 0.4 && $x1 < $u2 + 0.4} { error "strip $cell: $net meets $net2 on one level" }
        }
    }

    # stubs from the terminals, links across
    foreach t $terms {
        lassign $t net tx ty side lo
        lassign [dict get $ytrack [list $side $net]] yt tw
        if {$lo ne ""} {
            lassign $lo ylo ws
            pc::vwire m2 $tx $ylo [expr {$yt + $tw / 2.0}] $ws
            via_array via2 [expr {$tx - $ws / 2.0}] [expr {$yt - $tw / 2.0}] \
                [expr {$tx + $ws / 2.0}] [expr {$yt + $tw / 2.0}]
        } elseif {$side eq "top"} {
            pc::vwire m2 $tx $ty [expr {$yt + 0.19}] $stub_w
            pc::via via2 $tx $yt
        } else {
            pc::vwire m2 $tx [expr {$yt - 0.19}] $ty $stub_w
            pc::via via2 $tx $yt
        }
    }
    dict for {net lx} $links {
        set y1 [lindex [dict get $ytrack [list bottom $net]] 0]
        set y2 [lindex [dict get $ytrack [list top $net]] 0]
        pc::vwire m4 $lx [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $link_w
        pc::via via3 $lx $y1
        pc::via via3 $lx $y2
    }
    dict set strips $cell [list $width $edge(bottom) $edge(top) $tracks]
    return $cell
}

# riser: a metal4 riser at x joining a net's tracks in placed strips;
# places: {strip ox oy local-net}; y1 y2 stretch it (a strap's crossing)
proc riser {net x places {y1 ""} {y2 ""}} {
    global strips riser_w wide_w wide_r
    set ys {}
    set w $riser_w
    foreach p $places {
        lassign $p cell ox oy local
        if {$local eq ""} { set local $net }
        set tracks [lindex [dict get $strips $cell] 3]
        if {![dict exists $tracks $local]} { error "riser $net: $cell has no track $local" }
        foreach t [dict get $tracks $local] {
            lassign $t ty tw tx2
            set y [expr {$oy + $ty}]
            pc::hwire m3 $y [expr {$ox + $tx2 - 0.3}] [expr {$x + 0.3}] $tw
            if {$tw >= $wide_w} {
                set w $wide_r
                via_array via3 [expr {$x - $wide_r / 2.0}] [expr {$y - $tw / 2.0}] \
                    [expr {$x + $wide_r / 2.0}] [expr {$y + $tw / 2.0}]
            } else {
                pc::via via3 $x $y
            }
            lappend ys $y
        }
    }
    if {$y1 ne ""} { lappend ys $y1 $y2 }
    pc::vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.6}] [expr {[tcl::mathfunc::max {*}$ys] + 0.6}] $w
    return $w
}

# ------------------------------------------------------------------------------
# Segment column: four legs of 48 unit fingers (W 2.6 L 1) around the mirror diode
# ------------------------------------------------------------------------------

# one row of unit fingers at (x0, y0): stripes lists each contact stripe's net
# (left to right), gates each finger's gate net; tracks over the row
proc unit_row {x0 y0 stripes gates levels} {
    set nf [llength $gates]
    set cell [pc::device sky130_fd_pr__pfet_01v8 w 2.6 l 1 nf $nf topc 0 botc 1 viagt 100]
    set geo [pc::geometry sky130_fd_pr__pfet_01v8 w 2.6 l 1 nf $nf topc 0 botc 1 viagt 100]
    lassign [lindex [dict get $geo FIXED_BBOX] 0] bx1 by1 bx2 by2
    set ox [expr {$x0 - $bx1}]
    set oy $y0
    pc::place $cell $ox $oy
    set sx [lsort -real -index 0 [dict get $geo pdiffc]]
    set pads [lsort -real -index 0 [dict get $geo polycont]]
    set terms {}
    foreach s $sx net $stripes {
        lassign $s a b c d
        set x [expr {$ox + ($a + $c) / 2.0}]
        set y [expr {$oy + $d - 0.10}]
        pc::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        pc::via via1 $x $y
        lappend terms [list $net $x $y]
    }
    # gate bar over the active fingers, a via on the first; dummies' pads apart
    set first -1
    set last -1
    set i 0
    foreach p $pads g $gates {
        lassign $p a b c d
        set x [expr {$ox + ($a + $c) / 2.0}]
        set y [expr {$oy + ($b + $d) / 2.0}]
        if {$g ne "VDD"} {
            if {$first < 0} {
                set first $i
                pc::via via1 $x $y
                lappend terms [list $g $x $y]
            }
            set last $i
        } else {
            pc::via via1 $x $y
            lappend terms [list VDD $x $y]
        }
        incr i
    }
    lassign [lindex $pads $first] a b
    lassign [lindex $pads $last] c d e f
    pc::rect m1 [expr {$ox + $a - 0.06}] [expr {$oy + $b - 0.03}] [expr {$ox + $e + 0.06}] [expr {$oy + $f + 0.03}]
    # body: the guard ring's top, left of the row
    pc::rect m1 [expr {$ox + $bx1 - 0.55}] [expr {$oy + $by2 - 0.115}] \
        [expr {$ox + $bx1 + 0.30}] [expr {$oy + $by2 + 0.115}]
    pc::via via1 [expr {$ox + $bx1 - 0.35}] [expr {$oy + $by2}]
    lappend terms [list VDD [expr {$ox + $bx1 - 0.35}] [expr {$oy + $by2}]]
    # stubs down to the row's levels
    global stub_w
    foreach t $terms {
        lassign $t net x y
        set yt [expr {$oy + [dict get $levels $net]}]
        pc::vwire m2 $x [expr {$yt - 0.19}] [expr {$y + 0.16}] $stub_w
        pc::via via2 $x $yt
    }
    return [list [expr {$ox + $bx2}] $terms]
}

# drains of a full row (20 stripes) and of a middle half-row (8), by leg
set order_full {csd1 csd2 csd3 csd4 csd4 csd3 csd2 csd1 csd1 csd2 csd3 csd4 csd4 csd3 csd2 csd1 csd1 csd2 csd3 csd4}
set order_half {csd1 csd2 csd3 csd4 csd4 csd3 csd2 csd1}

proc full_row {drains} {
    set stripes {VDD VDD}
    set gates {VDD}
    foreach d $drains { lappend stripes $d VDD; lappend gates IB IB }
    lappend gates VDD
    lappend stripes VDD
    return [list $stripes $gates]
}

# levels over a row, from the stripes' top down (relative to the row's origin)
set unit_levels {csd1 0.90 csd2 0.24 csd3 -0.42 csd4 -1.08 VDD -1.74 IB -2.40}
set unit_pitch 4.8

proc legs {cell} {
    global strips order_full order_half unit_levels unit_pitch track_w
    # the kit's generator loads cells of its own: draw the devices first
    foreach nf {42 17 1} {
        pc::device sky130_fd_pr__pfet_01v8 w 2.6 l 1 nf $nf topc 0 botc 1 viagt 100
    }
    cellname create $cell
    load $cell
    set right 0
    set rows {}
    set y 1.96
    # rows 0 and 1, the diode's row, rows 3 and 4
    foreach r {0 1 2 3 4} {
        if {$r != 2} {
            lassign [full_row $order_full] stripes gates
            lassign [unit_row 0.8 $y $stripes $gates $unit_levels] x2 terms
            set right [expr {max($right, $x2)}]
        } else {
            # left half: dummy, legs; the diode alone; right half: legs, dummy
            set stripes {VDD VDD}
            set gates {VDD}
            foreach d $order_half { lappend stripes $d VDD; lappend gates IB IB }
            lassign [unit_row 0.8 $y $stripes $gates $unit_levels] x2 terms
            lassign [unit_row [expr {$x2 + 1.2}] $y {VDD IB} {IB} $unit_levels] x2 terms
            set stripes {VDD}
            set gates {}
            foreach d $order_half { lappend stripes $d VDD; lappend gates IB IB }
            lappend stripes VDD
            lappend gates VDD
            lassign [unit_row [expr {$x2 + 1.2}] $y $stripes $gates $unit_levels] x2 terms
            set right [expr {max($right, $x2)}]
        }
        lappend rows $y
        set y [expr {$y + $unit_pitch}]
    }
    # one n-well over the rows
    pc::rect nwell 0.0 [expr {[lindex $rows 0] - 2.3}] [expr {$right + 0.3}] [expr {[lindex $rows end] + 2.3}]
    set width [expr {$right + 0.6}]
    set tracks [dict create]
    foreach y $rows {
        foreach {net dy} $unit_levels {
            pc::hwire m3 [expr {$y + $dy}] 0.6 $width $track_w
            dict lappend tracks $net [list [expr {$y + $dy}] $track_w $width]
        }
    }
    dict set strips $cell [list $width -1.0 [expr {[lindex $rows end] + 2.6}] $tracks]
}

# ------------------------------------------------------------------------------
# One side: switches, pull-down and boost, detector, B risen, window, segments
# ------------------------------------------------------------------------------

strip pump_core_switch [concat \
    [strong [mos xmp  pfet_g5v0d10v5 60 0.5 6 {RAIL MPG T wl}]] \
    [mos xmw1 pfet_g5v0d10v5 2  0.5 1 {wl RAIL T wl}] \
    [mos xmw2 pfet_g5v0d10v5 2  0.5 1 {wl T RAIL wl}] \
    [mos xrg  pfet_g5v0d10v5 2  0.5 1 {MPG MPGO VH VH}] \
    [mos xrh  pfet_g5v0d10v5 4  0.5 1 {MPG d6 VH VH}] \
    [mos xdt  nfet_05v0_nvt  10 1   2 {VDD VDD T VSS}] \
    [strong [dnw [mos xmn nfet_g5v0d10v5 80 0.5 8 {T GN VDD VDD}] VH]] \
] {{T} {RAIL} {VDD} {wl} {MPG} {VH} {VSS}} \
  {{MPG} {GN} {d6} {MPGO} {RAIL} {T} {VDD}} \
  {T RAIL VDD MPG VH VSS GN d6 MPGO} {T RAIL VDD}

strip pump_core_pulldown [concat \
    [pc::nand2 xpd1 pdgb drvb dnd VDD VSS 0.84 0.84] \
    [pc::inv xpd2 pdg pdgb VDD VSS 3 6 0.15] \
    [strong [mos xpd nfet_01v8 14 0.15 2 {B pdg VSS VSS}] 0.30] \
    [pc::nand3 xbn bstb CKO pdgd pmp VDD VSS 0.84 0.84] \
    [pc::inv xbi BST bstb VDD VSS 4 8 0.15] \
    [pc::nand2 xg9 CPD d6 bhl VDD VSS 6 6] \
] {{VSS} {B} {VDD} {pdg} {BST} {CPD} {pdgb bstb} {xpd1_n1 xbn_n1 xg9_n1} {xbn_n2}} \
  {{drvb} {dnd} {CKO} {pdgd} {pmp} {d6} {bhl} {pdgb bstb} {pdg}} \
  {VSS B VDD pdg BST CPD drvb dnd CKO pdgd pmp d6 bhl} {VSS B}

strip pump_core_detect [concat \
    [mos xmd  pfet_g5v0d10v5 4    0.5  1 {mdx MPG VH VH}] \
    [mos xmk  nfet_05v0_nvt  1    1    1 {mdx VDD dd VSS}] \
    [mos xmq1 nfet_01v8      0.42 0.15 1 {dd drvb mq VSS}] \
    [mos xmq2 nfet_01v8      0.42 0.75 1 {mq VDD VSS VSS}] \
    [pc::inv xi1  dn    dd    VDD VSS 0.42 0.84 0.15] \
    [pc::inv xi2  dn1   dn    VDD VSS 0.42 0.84 1] \
    [pc::inv xi3  dnd   dn1   VDD VSS 0.42 0.84 1] \
    [pc::inv xbd1 pdgdb pdg   VDD VSS 0.42 0.84 0.5] \
    [pc::inv xbd2 pdgd  pdgdb VDD VSS 0.42 0.84 0.5] \
] {{VSS} {VDD} {VH} {dnd} {pdgd} {mdx dn pdgdb} {dd dn1} {mq}} \
  {{MPG} {drvb} {pdg} {VDD} {dd dn pdgdb} {dn1}} \
  {VSS VDD VH dnd pdgd MPG drvb pdg}

strip pump_core_rise [concat \
    [mos xbp  pfet_01v8      0.84 0.15 1 {bsp d6 VDD VDD}] \
    [mos xbq  pfet_01v8      0.84 0.15 1 {bsn RLOW bsp VDD}] \
    [mos xbs2 nfet_g5v0d10v5 0.84 0.5  1 {bsn B VSS VSS}] \
    [mos xbs4 nfet_01v8      0.42 0.15 1 {bsn RLOW VSS VSS}] \
    [pc::inv xbi bhl bsn VDD VSS 0.42 0.84 0.15] \
    [pc::nand2 xpr pmr  CKW  drvb VDD VSS 0.42 0.42] \
    [pc::nand2 xps pmp  drvb pmpb VDD VSS 0.42 0.42] \
    [pc::nand2 xpb pmpb pmr  pmp  VDD VSS 0.42 0.42] \
] {{VSS} {VDD} {pmp} {bhl} {bsp pmr} {bsn pmpb} {xpr_n1 xps_n1 xpb_n1}} \
  {{d6} {RLOW} {B} {CKW} {drvb} {pmp} {bsn pmr} {pmpb}} \
  {VSS VDD d6 pmp bhl RLOW B CKW drvb}

strip pump_core_window [concat \
    [pc::nand3 xg1 drvb CKW EN1 HOLDB VDD VSS 3 3] \
    [pc::inv xg2 drv  drvb VDD VSS 2 4 0.15] \
    [pc::inv xg3 d1b  drv  VDD VSS 1    2    0.15] \
    [pc::inv xg4 d2   d1b  VDD VSS 0.65 1.3  0.15] \
    [pc::inv xg5 d3b  d2   VDD VSS 0.42 0.84 0.15] \
    [pc::inv xg6 d4   d3b  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xg7 d5b  d4   VDD VSS 0.42 0.84 0.15] \
    [pc::inv xg8 d6   d5b  VDD VSS 0.84 1.68 0.15] \
] {{VSS} {VDD} {drvb} {drv} {d6} {xg1_n1 d1b d3b d5b} {xg1_n2 d2 d4}} \
  {{CKW} {EN1} {HOLDB} {drvb} {drv} {d1b d3b d5b} {d2 d4}} \
  {VSS VDD drvb drv d6 CKW EN1 HOLDB}

strip pump_core_seg [concat \
    [pc::nand2 xn selb DRV EN VDD VSS 0.84 0.84] \
    [pc::inv xi1 s1  selb VDD VSS 0.42 0.84 0.15] \
    [pc::inv xi2 s2b s1   VDD VSS 0.65 1.3  0.15] \
    [pc::inv xi3 s3  s2b  VDD VSS 1    2    0.15] \
    [pc::inv xi4 swg s3   VDD VSS 1.5  3    0.15] \
    [mos xsw pfet_01v8 20 0.15 4 {B swg csd VDD}] \
] {{VSS} {VDD} {B} {csd} {xn_n1 s1 s3} {selb s2b swg}} \
  {{DRV} {EN} {selb s2b swg} {s1 s3}} \
  {VSS VDD B csd DRV EN}

legs pump_core_legs

# ------------------------------------------------------------------------------
# Side floorplan (side A; side B is its mirror)
# ------------------------------------------------------------------------------

set core_height 222.0

# place a strip's cell at its origin; strips of one column must not meet
proc put_strips {plan} {
    global at strips
    set top 0.0
    set width 0.0
    foreach {name cell y} $plan {
        lassign [dict get $strips $cell] w lo hi
        if {$y + $lo < $top} { error "pump_core: strip $name meets the one below it" }
        set at($name) [list $cell 0.0 $y]
        set top [expr {$y + $hi + 0.3}]
        set width [expr {max($width, $w)}]
    }
    return [list $width $top]
}

# strips, bottom to top: name, cell, origin y (um)
set side_plan {
    sw pump_core_switch      6.45
    pd pump_core_pulldown   41.40
    dt pump_core_detect     66.35
    rs pump_core_rise       84.90
    wn pump_core_window     98.95
    s1 pump_core_seg       113.85
    s2 pump_core_seg       129.10
    s3 pump_core_seg       144.35
    s4 pump_core_seg       159.60
    lg pump_core_legs      172.00
}
lassign [put_strips $side_plan] strip_right side_top

cellname create pump_core_side
load pump_core_side
foreach {name cell y} $side_plan { pc::place $cell 0.0 $y }

proc on {name {local ""}} {
    global at
    return [concat $at($name) [list $local]]
}

# risers, left to right: nets inside the side, then the side's ports (full height)
set rx [expr {$strip_right + 1.0}]
proc next_riser {w} {
    global rx rw
    # a via4's metal4 pad is 1.2 um wide: 1.2 um pitch at the least, and 0.4 um
    # more after a wide riser
    if {[info exists rw] && $rw > $w} { set rx [expr {$rx + 0.4}] }
    set rw $w
    set step [expr {max($w + 0.4, 1.2)}]
    set x [expr {$rx + $step / 2.0}]
    set rx [expr {$rx + $step}]
    return $x
}
# inner risers: net, slot (nets that never share a strip share a slot), strips
set inner {
    drvb 0 {wn dt rs pd}
    drv  1 {wn s1:DRV s2:DRV s3:DRV s4:DRV}
    d6   3 {wn rs pd sw}
    bhl  4 {rs pd}
    pmp  5 {rs pd}
    dnd  6 {dt pd}
    pdg  7 {pd dt}
    pdgd 8 {dt pd}
    csd1 2 {s1:csd lg}
    csd2 3 {s2:csd lg}
    csd3 4 {s3:csd lg}
    csd4 5 {s4:csd lg}
}
set ports {
    T     {sw}
    B     {pd rs s1 s2 s3 s4}
    RAIL  {sw}
    VDD   {sw pd dt rs wn s1 s2 s3 s4 lg}
    VSS   {sw pd dt rs wn s1 s2 s3 s4}
    VH    {sw dt}
    IB    {lg}
    GN    {sw}
    MPG   {sw dt}
    MPGO  {sw}
    BST   {pd}
    CPD   {pd}
    CKW   {rs wn}
    CKO   {pd}
    HOLDB {wn}
    RLOW  {rs}
    EN1   {s1:EN wn}
    EN2   {s2:EN}
    EN3   {s3:EN}
    EN4   {s4:EN}
}
set wide_nets {T B RAIL VDD VSS}
set side_spine [dict create]
foreach {net slot list} $inner {
    set places {}
    foreach p $list {
        lassign [split $p :] name local
        lappend places [on $name $local]
    }
    riser $net [expr {$rx + 0.2 + $slot * 0.8}] $places
}
set rx [expr {$rx + 9 * 0.8 + 0.2}]
foreach {net list} $ports {
    set places {}
    foreach p $list {
        lassign [split $p :] name local
        lappend places [on $name $local]
    }
    set w [expr {[lsearch $wide_nets $net] >= 0 ? $wide_r : $riser_w}]
    set x [next_riser $w]
    riser $net $x $places 0.6 [expr {$core_height - 0.6}]
    dict set side_spine $net $x
}
set side_w [expr {$rx + 0.5}]

# ------------------------------------------------------------------------------
# Shared: enable buffers, HOLD inverter, gate precharge, rail diode, VH selector
# ------------------------------------------------------------------------------

strip pump_core_enable [concat \
    [pc::inv xeb1 en1n EN1  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed1 EN1I en1n VDD VSS 2    4    0.15] \
    [pc::inv xeb2 en2n EN2  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed2 EN2I en2n VDD VSS 2    4    0.15] \
    [pc::inv xeb3 en3n EN3  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed3 EN3I en3n VDD VSS 2    4    0.15] \
    [pc::inv xeb4 en4n EN4  VDD VSS 0.42 0.84 0.15] \
    [pc::inv xed4 EN4I en4n VDD VSS 2    4    0.15] \
] {{VSS} {VDD} {EN1I} {EN2I} {EN3I} {EN4I} {en1n en2n en3n en4n}} \
  {{EN1} {EN2} {EN3} {EN4} {en1n en2n en3n en4n}} \
  {VSS VDD EN1I EN2I EN3I EN4I EN1 EN2 EN3 EN4}

strip pump_core_hold [concat \
    [pc::inv xhi HOLDB HOLD VDD VSS 0.65 1.3 0.15] \
    [mos xdr nfet_05v0_nvt 20 1 4 {VDD VDD RAIL VSS}] \
    [dnw [mos xmga nfet_g5v0d10v5 2 0.5 1 {GNA GNB VDD VDD}] VH] \
    [dnw [mos xmgb nfet_g5v0d10v5 2 0.5 1 {GNB GNA VDD VDD}] VH] \
] {{VSS} {VDD} {RAIL} {VH} {HOLDB} {GNA} {GNB}} \
  {{HOLD} {VDD} {GNA} {GNB}} \
  {VSS VDD RAIL VH HOLDB GNA GNB HOLD}

strip pump_core_reference [concat \
    [mos xm0 pfet_g5v0d10v5 4 1 1 {nb nb VDD VDD}] \
    [mos xm2 pfet_g5v0d10v5 4 1 1 {nr nb VDD VDD}] \
    [list [list xr0 res {sky130_fd_pr__res_high_po_0p35 15 20} {nb VSS} {}]] \
] {{VDD} {nb} {nr}} \
  {{nb} {VSS}} \
  {VDD nb nr VSS}

# cmp stays inside this strip: 41 fF of wiring between strips delayed the crossing
strip pump_core_compare [concat \
    [mos xn1 nfet_g5v0d10v5 2    2   1 {nr nr VSS VSS}] \
    [mos xn4 nfet_g5v0d10v5 1    0.5 1 {hys cmpb VSS VSS}] \
    [mos xn3 nfet_g5v0d10v5 0.42 6   1 {cmp nr hys VSS}] \
    [mos xn2 nfet_g5v0d10v5 1.5  2   1 {cmp nr VSS VSS}] \
    [mos xhs nfet_g5v0d10v5 0.42 2   1 {cmp HOLD VSS VSS}] \
    [pc::hvinv xi1 cmpb cmp VH VSS 1 2 0.5] \
    [mos xm1 pfet_g5v0d10v5 4 1 1 {cmp nb RAIL RAIL}] \
] {{VSS} {RAIL} {VH} {nr} {cmpb} {cmp} {hys}} \
  {{nr} {cmpb} {HOLD} {nb} {cmp}} \
  {VSS RAIL VH nr cmpb HOLD nb}

strip pump_core_select [concat \
    [pc::hvinv xi2 cmpbb cmpb VH VSS 1 2 0.5] \
    [mos xsr pfet_g5v0d10v5 60 0.5 6 {VH cmpb RAIL VH}] \
    [mos xsd pfet_g5v0d10v5 60 0.5 6 {VH cmpbb VDD VH}] \
] {{VSS} {VH} {RAIL} {VDD} {cmpbb}} \
  {{cmpb} {cmpbb}} \
  {VSS VH RAIL VDD cmpb}

set shared_plan {
    en pump_core_enable      4.55
    ho pump_core_hold       19.40
    rf pump_core_reference  36.10
    cp pump_core_compare    59.85
    se pump_core_select     73.75
}
lassign [put_strips $shared_plan] strip_right shared_top

cellname create pump_core_shared
load pump_core_shared
foreach {name cell y} $shared_plan { pc::place $cell 0.0 $y }
set rx [expr {$strip_right + 1.0}]
set inner {
    nr {rf cp}
    nb {rf cp}
}
set ports {
    VDD   {en ho rf se}
    VSS   {en ho rf cp se}
    RAIL  {ho cp se}
    VH    {ho cp se}
    HOLD  {ho cp}
    HOLDB {ho}
    GNA   {ho}
    GNB   {ho}
    EN1   {en} EN2 {en} EN3 {en} EN4 {en}
    EN1I  {en} EN2I {en} EN3I {en} EN4I {en}
    cmpb  {cp se}
}
set shared_spine [dict create]
foreach {net list} $inner {
    set places {}
    foreach name $list { lappend places [on $name] }
    riser $net [expr {$rx + 0.4}] $places
    set rx [expr {$rx + 0.8}]
}
unset rw
foreach {net list} $ports {
    set places {}
    foreach name $list { lappend places [on $name] }
    set w [expr {[lsearch {VDD VSS RAIL} $net] >= 0 ? $wide_r : $riser_w}]
    set x [next_riser $w]
    riser $net $x $places 0.6 $shared_top
    dict set shared_spine $net $x
}
set shared_w [expr {$rx + 0.5}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

pc::capblock pump_core_pumpcap 30 30 4 7
pc::capblock pump_core_boostcap 22 22 1 2
pc::capblock pump_core_vhcap 22 22 1 1
pc::capblock pump_core_mpgcap 22 22 1 2

# ------------------------------------------------------------------------------
# Floorplan: pump array A | side A | shared | side B (mirrored) | pump array B
# ------------------------------------------------------------------------------

cellname create pump_core
load pump_core

lassign $pc::cap(pump_core_pumpcap) pump_w pump_h pump_x pump_rows pump_ear
lassign $pc::cap(pump_core_boostcap) boost_w boost_h boost_x boost_rows boost_ear
lassign $pc::cap(pump_core_vhcap) vhc_w vhc_h vhc_x vhc_rows vhc_ear
lassign $pc::cap(pump_core_mpgcap) mpc_w mpc_h mpc_x mpc_rows mpc_ear

# the MIMs above the shared strips span its risers, which stop below them
set shared_w [expr {max($shared_w, 2.0 + $boost_w + 2.0 + $mpc_w + 1.0)}]

set gap 1.0
set x_pump_a 0.0
set x_side_a [expr {$pump_w + $gap}]
set x_shared [expr {$x_side_a + $side_w + $gap}]
set x_side_b [expr {$x_shared + $shared_w + $gap + $side_w}]
set x_pump_b [expr {$x_side_b + $gap + $pump_w}]
set core_width $x_pump_b

pc::place pump_core_pumpcap $x_pump_a 0
pc::place pump_core_side    $x_side_a 0
pc::place pump_core_shared  $x_shared 0
pc::place pump_core_side    $x_side_b 0 h
pc::place pump_core_pumpcap $x_pump_b 0 h

# boost and MP gate MIMs above the shared strips: side A's below, side B's above
set x_boost [expr {$x_shared + 1.0}]
# 1.34 um from a MIM to another's metal3 (capm.11)
set x_mpc   [expr {$x_boost + $boost_w + 2.0}]
# the kit MIM's metal4 reaches 0.6 um below its sheet; the risers end 0.6 um above
set y_cap_a [expr {$shared_top + 2.0}]
set y_cap_b [expr {$y_cap_a + $boost_h + 2.0}]
if {$y_cap_b + $boost_h > $core_height} { error "pump_core: the shared MIMs overflow the core" }
pc::place pump_core_boostcap $x_boost $y_cap_a
pc::place pump_core_boostcap $x_boost $y_cap_b
pc::place pump_core_mpgcap   $x_mpc   $y_cap_a
pc::place pump_core_mpgcap   $x_mpc   $y_cap_b

# a reservoir unit above each side's strips
set y_vhc [expr {$side_top + 0.6}]
if {$y_vhc + $vhc_h > $core_height} { error "pump_core: the reservoir overflows the core ([format %.1f $y_vhc])" }
set x_vhc_a [expr {$x_side_a + 1.0}]
set x_vhc_b [expr {$x_side_b - 1.0}]
pc::place pump_core_vhcap $x_vhc_a $y_vhc
pc::place pump_core_vhcap $x_vhc_b $y_vhc h

# ------------------------------------------------------------------------------
# Straps (metal5): net, y, width, risers, top plates, bottom-plate ears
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
set mpc_top   [expr {$x_mpc + [lindex $mpc_x 0]}]
set mpc_ear   [expr {$x_mpc + $mpc_ear}]
set vhc_row   [row_centre $vhc_rows 0 $y_vhc]

# by the MIMs: each strap at its plate
set straps [list \
    [list gn_a  [expr {[row_centre $boost_rows 0 $y_cap_a] - 6.0}] 1.6 \
        [list [spine $side_spine GN $a 1]] [list $boost_top] {}] \
    [list mpg_a [expr {[row_centre $mpc_rows 0 $y_cap_a] + 6.0}] 1.6 \
        [list [spine $side_spine MPG $a 1] [spine $side_spine MPGO $b -1]] [list $mpc_top] {}] \
    [list bst_a [expr {[row_centre $boost_rows 1 $y_cap_a] - 6.0}] 1.6 \
        [list [spine $side_spine BST $a 1]] {} [list $boost_ear]] \
    [list cpd_a [expr {[row_centre $mpc_rows 1 $y_cap_a] + 6.0}] 1.6 \
        [list [spine $side_spine CPD $a 1]] {} [list $mpc_ear]] \
    [list gn_b  [expr {[row_centre $boost_rows 0 $y_cap_b] - 6.0}] 1.6 \
        [list [spine $side_spine GN $b -1]] [list $boost_top] {}] \
    [list mpg_b [expr {[row_centre $mpc_rows 0 $y_cap_b] + 6.0}] 1.6 \
        [list [spine $side_spine MPG $b -1] [spine $side_spine MPGO $a 1]] [list $mpc_top] {}] \
    [list bst_b [expr {[row_centre $boost_rows 1 $y_cap_b] - 6.0}] 1.6 \
        [list [spine $side_spine BST $b -1]] {} [list $boost_ear]] \
    [list cpd_b [expr {[row_centre $mpc_rows 1 $y_cap_b] + 6.0}] 1.6 \
        [list [spine $side_spine CPD $b -1]] {} [list $mpc_ear]] \
    [list vh_a  [expr {$vhc_row + 5.0}] 1.6 [list [spine $side_spine VH $a 1]] \
        [list [expr {$x_vhc_a + [lindex $vhc_x 0]}]] {}] \
    [list vss_a [expr {$vhc_row - 5.0}] 1.6 [list [spine $side_spine VSS $a 1]] \
        {} [list [expr {$x_vhc_a + $vhc_ear}]]] \
    [list vh_b  [expr {$vhc_row + 5.0}] 1.6 [list [spine $side_spine VH $b -1]] \
        [list [expr {$x_vhc_b - [lindex $vhc_x 0]}]] {}] \
    [list vss_b [expr {$vhc_row - 5.0}] 1.6 [list [spine $side_spine VSS $b -1]] \
        {} [list [expr {$x_vhc_b - $vhc_ear}]]] \
]

# the others: net, y, width, risers on side A, side B and shared, top plates, ears;
# those that reach the shared risers stay under the shared strips' top
set t_plates_a [lmap x $pump_x {expr {$x_pump_a + $x}}]
set t_plates_b [lmap x $pump_x {expr {$x_pump_b - $x}}]
set ear_a [list [expr {$x_pump_a + $pump_ear}]]
set ear_b [list [expr {$x_pump_b - $pump_ear}]]
foreach {net y width sa sb sh plates ears} [list \
    VDD    3.0 $wide_s VDD   VDD   VDD   {}          {} \
    VSS    9.5 $wide_s VSS   VSS   VSS   {}          {} \
    RAIL  16.0 $wide_s RAIL  RAIL  RAIL  {}          {} \
    vh    21.0 1.6     VH    VH    VH    {}          {} \
    gn_a2 24.5 1.6     GN    {}    GNA   {}          {} \
    gn_b2 28.0 1.6     {}    GN    GNB   {}          {} \
    HOLD  31.5 1.6     {}    {}    HOLD  {}          {} \
    holdb 35.0 1.6     HOLDB HOLDB HOLDB {}          {} \
    EN1   38.5 1.6     {}    {}    EN1   {}          {} \
    EN2   42.0 1.6     {}    {}    EN2   {}          {} \
    EN3   45.5 1.6     {}    {}    EN3   {}          {} \
    EN4   49.0 1.6     {}    {}    EN4   {}          {} \
    en1i  52.5 1.6     EN1   EN1   EN1I  {}          {} \
    en2i  56.0 1.6     EN2   EN2   EN2I  {}          {} \
    en3i  59.5 1.6     EN3   EN3   EN3I  {}          {} \
    en4i  63.0 1.6     EN4   EN4   EN4I  {}          {} \
    rlow  66.5 1.6     RLOW  RLOW  cmpb  {}          {} \
    t_a   71.5 $wide_s T     {}    {}    $t_plates_a {} \
    t_b   71.5 $wide_s {}    T     {}    $t_plates_b {} \
    bp_a  78.0 $wide_s B     {}    {}    {}          $ear_a \
    bp_b  78.0 $wide_s {}    B     {}    {}          $ear_b \
    CKA   83.0 1.6     CKW   CKO   {}    {}          {} \
    CKB   86.5 1.6     CKO   CKW   {}    {}          {} \
    IBA   90.0 1.6     IB    {}    {}    {}          {} \
    IBB   90.0 1.6     {}    IB    {}    {}          {} \
] {
    set xs {}
    if {$sa ne ""} { lappend xs [spine $side_spine $sa $a 1] }
    if {$sb ne ""} { lappend xs [spine $side_spine $sb $b -1] }
    if {$sh ne ""} { lappend xs [spine $shared_spine $sh $s 1] }
    if {$sh ne "" && $y + $width / 2.0 > $shared_top - 0.5} { error "pump_core: strap $net above the shared risers" }
    lappend straps [list $net $y $width $xs $plates $ears]
}

set wide_straps {VSS VDD RAIL t_a t_b bp_a bp_b}

# ports that the level above reaches: label each on its strap
set port_order {VDD VSS RAIL CKA CKB EN1 EN2 EN3 EN4 HOLD IBA IBB}

# metal5 straps 1.6 um apart where they overlap along x
set extents {}
foreach strap $straps {
    lassign $strap net y width spines plates ears
    set xs [concat $spines $plates $ears]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.6}]
    if {[lsearch $port_order $net] >= 0} { set x2 [expr {max($x2, $x1 + 12.0)}] }
    foreach e $extents {
        lassign $e n2 y2 w2 u1 u2
        if {$x1 < $u2 + 1.6 && $u1 < $x2 + 1.6 && abs($y - $y2) < ($width + $w2) / 2.0 + 1.6} {
            error "pump_core: straps $net and $n2 meet"
        }
    }
    lappend extents [list $net $y $width $x1 $x2]
}

foreach strap $straps e $extents {
    lassign $strap net y width spines plates ears
    lassign $e - - - x1 x2
    pc::hwire m5 $y $x1 $x2 $width
    set wide [expr {[lsearch $wide_straps $net] >= 0}]
    foreach x $spines {
        if {$wide} {
            via_array via4 [expr {$x - $wide_r / 2.0}] [expr {$y - $width / 2.0}] \
                [expr {$x + $wide_r / 2.0}] [expr {$y + $width / 2.0}]
        } else {
            pc::via via4 $x $y
        }
    }
    foreach x $plates { pc::via via4 $x $y }
    foreach x $ears {
        if {$wide} {
            # a pump array's ear: its metal3 sheet to the strap through arrays
            via_array via3 [expr {$x - 0.8}] [expr {$y - 2.2}] [expr {$x + 0.8}] [expr {$y + 2.2}]
            via_array via4 [expr {$x - 0.8}] [expr {$y - 2.4}] [expr {$x + 0.8}] [expr {$y + 2.4}]
        } else {
            pc::rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
            pc::via via3 $x $y
            pc::via via4 $x $y
        }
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
