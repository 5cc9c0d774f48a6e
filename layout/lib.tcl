# ==============================================================================
# lib: paint, vias and kit devices for the pump core
# ==============================================================================

namespace eval pc {
    variable dev      ;# device key -> {cell geometry}
    variable cap      ;# MIM block -> {width height top-plate columns rows ear-x}
    variable count 0
    array set dev {}
    array set cap {}
}

# ------------------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------------------

# set the box in um
proc pc::setbox {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc pc::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    pc::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# contact centred on (x, y) with its two metals: {half lower-x lower-y upper-x upper-y}
array set pc::cut {
    via1 {0.13  0.0   0.03  0.0   0.03}
    via2 {0.14  0.0   0.045 0.025 0.025}
    via3 {0.16  0.03  0.0   0.005 0.005}
    via4 {0.59  0.01  0.01  0.12  0.12}
}
array set pc::metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}

proc pc::via {layer x y} {
    lassign $pc::cut($layer) h lx ly ux uy
    lassign $pc::metals($layer) lo hi
    pc::rect $lo [expr {$x - $h - $lx}] [expr {$y - $h - $ly}] [expr {$x + $h + $lx}] [expr {$y + $h + $ly}]
    pc::rect $hi [expr {$x - $h - $ux}] [expr {$y - $h - $uy}] [expr {$x + $h + $ux}] [expr {$y + $h + $uy}]
    pc::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# place a cell so that its origin lands on (x, y); orientation "h" mirrors it
proc pc::place {cell x y {orient ""}} {
    pc::setbox $x $y $x $y
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pc::vwire {layer x y1 y2 w} {
    pc::rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc pc::hwire {layer y x1 x2 w} {
    pc::rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# ------------------------------------------------------------------------------
# Generated devices and their terminals
# ------------------------------------------------------------------------------

# rectangles of a .mag file by layer, in um
proc pc::read_mag {file} {
    set f [open $file]
    set unit 0.01
    set layer ""
    set rects [dict create]
    set bbox {}
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set bbox [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $f
    dict set rects FIXED_BBOX [list $bbox]
    return $rects
}

proc pc::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# generate one kit device; returns its cell name (one cell for each parameter set)
proc pc::device {type args} {
    variable dev
    set key [list $type {*}$args]
    if {[info exists dev($key)]} { return [lindex $dev($key) 0] }
    incr pc::count
    set scratch pc_scratch_$pc::count
    cellname create $scratch
    load $scratch
    box 0 0 0 0
    magic::gencell sky130::$type unit {*}$args
    set cell [lindex [cellname list children $scratch] 0]
    load $scratch
    cellname delete $scratch
    writeall force $cell
    set dev($key) [list $cell [pc::read_mag $cell.mag]]
    return $cell
}

proc pc::geometry {type args} {
    variable dev
    pc::device $type {*}$args
    return [lindex $dev([list $type {*}$args]) 1]
}

# MOS terminals: stripes D S D ... (drain first), gates at the bottom, body at the
# top guard ring. Each terminal: {role x y side}, (x, y) the via1 centre.
proc pc::mos_terminals {geo} {
    set stripes {}
    foreach layer {ndiffc pdiffc mvndiffc mvpdiffc} {
        if {[dict exists $geo $layer]} { lappend stripes {*}[dict get $geo $layer] }
    }
    set stripes [lsort -real -index 0 $stripes]
    set terms {}
    set i 0
    foreach s $stripes {
        lassign $s x1 y1 x2 y2
        set role [expr {$i % 2 == 0 ? "D" : "S"}]
        lappend terms [list $role [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.10}] top]
        incr i
    }
    set bbox [lindex [dict get $geo FIXED_BBOX] 0]
    lassign $bbox bx1 by1 bx2 by2
    # gate: pads joined by a metal1 bar, one extension below the device
    set pads [dict get $geo polycont]
    lassign [pc::bounds $pads] px1 py1 px2 py2
    set gx [expr {($px1 + $px2) / 2.0}]
    lappend terms [list G $gx [expr {$by1 - 0.45}] bottom]
    # body: top guard ring metal1, reached left of the device
    lappend terms [list B [expr {$bx1 - 0.35}] $by2 top]
    return $terms
}

# drawing that a placed MOS needs beyond the generator's: gate bar and extension,
# body extension, via1 at every terminal (device origin at ox, oy)
proc pc::mos_extras {geo ox oy} {
    set bbox [lindex [dict get $geo FIXED_BBOX] 0]
    lassign $bbox bx1 by1 bx2 by2
    lassign [pc::bounds [dict get $geo polycont]] px1 py1 px2 py2
    set gx [expr {$ox + ($px1 + $px2) / 2.0}]
    pc::rect m1 [expr {$ox + $px1 - 0.06}] [expr {$oy + $py1 - 0.03}] \
        [expr {$ox + $px2 + 0.06}] [expr {$oy + $py2 + 0.03}]
    pc::vwire m1 $gx [expr {$oy + $by1 - 0.62}] [expr {$oy + $py2}] 0.26
    pc::rect m1 [expr {$ox + $bx1 - 0.55}] [expr {$oy + $by2 - 0.115}] \
        [expr {$ox + $bx1 + 0.30}] [expr {$oy + $by2 + 0.115}]
    foreach t [pc::mos_terminals $geo] {
        lassign $t role x y side
        set x [expr {$ox + $x}]; set y [expr {$oy + $y}]
        if {$role eq "D" || $role eq "S"} {
            pc::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
        pc::via via1 $x $y
    }
}

# poly resistor: both ends at the bottom (even nx); li to metal1 at each end
proc pc::res_terminals {geo} {
    set ends [lsort -real -index 0 [dict get $geo xpolycontact]]
    set bbox [lindex [dict get $geo FIXED_BBOX] 0]
    set terms {}
    foreach e $ends role {A B} {
        lassign $e x1 y1 x2 y2
        lappend terms [list $role [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.35}] bottom]
    }
    return $terms
}

proc pc::res_extras {geo ox oy} {
    foreach e [dict get $geo xpolycontact] t [pc::res_terminals $geo] {
        lassign $e x1 y1 x2 y2
        set xc [expr {$ox + ($x1 + $x2) / 2.0}]
        pc::rect mcon [expr {$xc - 0.085}] [expr {$oy + $y1 + 0.1}] [expr {$xc + 0.085}] [expr {$oy + $y2 - 0.1}]
        pc::rect m1 [expr {$xc - 0.145}] [expr {$oy + $y1 + 0.04}] [expr {$xc + 0.145}] [expr {$oy + $y2 - 0.04}]
        pc::via via1 $xc [expr {$oy + [lindex $t 2]}]
    }
}

# ------------------------------------------------------------------------------
# Deep n-well
# ------------------------------------------------------------------------------

# deep n-well with its n-well ring and tap (the kit's own drawing procedure)
proc pc::dnw {d} {
    lassign $d x1 y1 x2 y2
    pc::setbox $x1 $y1 $x2 $y2
    sky130::mvdeep_nwell_draw
    # tap on the ring's top side, left end
    set y [expr {$y2 + 0.03}]
    pc::rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x1 + 1.3}] [expr {$y + 0.085}]
    pc::rect m1 [expr {$x1 + 0.44}] [expr {$y - 0.115}] [expr {$x1 + 1.36}] [expr {$y + 0.115}]
    pc::via via1 [expr {$x1 + 0.9}] $y
}

# ------------------------------------------------------------------------------
# Gates as device lists
# ------------------------------------------------------------------------------

proc pc::inv {name y a vdd vss wn wp l} {
    return [list \
        [list ${name}n mos [list sky130_fd_pr__nfet_01v8 $wn $l 1] [list $y $a $vss $vss] {}] \
        [list ${name}p mos [list sky130_fd_pr__pfet_01v8 $wp $l 1] [list $y $a $vdd $vdd] {}]]
}

proc pc::hvinv {name y a vh vss wn wp l} {
    return [list \
        [list ${name}n mos [list sky130_fd_pr__nfet_g5v0d10v5 $wn $l 1] [list $y $a $vss $vss] {}] \
        [list ${name}p mos [list sky130_fd_pr__pfet_g5v0d10v5 $wp $l 1] [list $y $a $vh $vh] {}]]
}

proc pc::nand2 {name y a b vdd vss wn wp} {
    return [list \
        [list ${name}n1 mos [list sky130_fd_pr__nfet_01v8 $wn 0.15 1] [list $y $a ${name}_n1 $vss] {}] \
        [list ${name}n2 mos [list sky130_fd_pr__nfet_01v8 $wn 0.15 1] [list ${name}_n1 $b $vss $vss] {}] \
        [list ${name}p1 mos [list sky130_fd_pr__pfet_01v8 $wp 0.15 1] [list $y $a $vdd $vdd] {}] \
        [list ${name}p2 mos [list sky130_fd_pr__pfet_01v8 $wp 0.15 1] [list $y $b $vdd $vdd] {}]]
}

proc pc::nand3 {name y a b c vdd vss wn wp} {
    return [list \
        [list ${name}n1 mos [list sky130_fd_pr__nfet_01v8 $wn 0.15 1] [list $y $a ${name}_n1 $vss] {}] \
        [list ${name}n2 mos [list sky130_fd_pr__nfet_01v8 $wn 0.15 1] [list ${name}_n1 $b ${name}_n2 $vss] {}] \
        [list ${name}n3 mos [list sky130_fd_pr__nfet_01v8 $wn 0.15 1] [list ${name}_n2 $c $vss $vss] {}] \
        [list ${name}p1 mos [list sky130_fd_pr__pfet_01v8 $wp 0.15 1] [list $y $a $vdd $vdd] {}] \
        [list ${name}p2 mos [list sky130_fd_pr__pfet_01v8 $wp 0.15 1] [list $y $b $vdd $vdd] {}] \
        [list ${name}p3 mos [list sky130_fd_pr__pfet_01v8 $wp 0.15 1] [list $y $c $vdd $vdd] {}]]
}

# ------------------------------------------------------------------------------
# MIM blocks: the kit's array, one metal3 sheet for the bottom plates (with an ear
# on the right for their contact), metal4 bridges joining the top plates of a column
# ------------------------------------------------------------------------------

proc pc::capblock {cell w l nx ny} {
    variable cap
    set array [pc::device sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $nx ny $ny]
    set geo [pc::geometry sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $nx ny $ny]
    set units [dict get $geo mimcapcontact]
    lassign [pc::bounds [dict get $geo metal3]] mx1 my1 mx2 my2
    cellname create $cell
    load $cell
    pc::place $array [expr {-$mx1}] [expr {-$my1}]
    set dx [expr {-$mx1}]
    set dy [expr {-$my1}]
    set width [expr {$mx2 - $mx1}]
    set height [expr {$my2 - $my1}]
    pc::rect m3 0 0 [expr {$width + 3.0}] $height
    set columns {}
    set rows {}
    foreach u $units {
        lassign $u x1 y1 x2 y2
        set key [format %.3f $x1]
        dict lappend columns $key [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    set centres {}
    dict for {key list} $columns {
        set list [lsort -real -index 1 $list]
        lassign [lindex $list 0] x1 y1 x2 y2
        lappend centres [expr {($x1 + $x2) / 2.0}]
        if {[llength $rows] == 0} {
            foreach u $list { lappend rows [list [lindex $u 1] [lindex $u 3]] }
        }
        for {set i 1} {$i < [llength $list]} {incr i} {
            set lo [lindex $list [expr {$i - 1}]]
            set hi [lindex $list $i]
            pc::rect m4 [expr {$x1 + 2.0}] [lindex $lo 3] [expr {$x2 - 2.0}] [lindex $hi 1]
        }
    }
    set bbox [list 0.0 0.0 [expr {$width + 3.0}] $height]

    # {width height unit-column centres unit rows ear-x}
    set cap($cell) [list [expr {$width + 3.0}] $height [lsort -real $centres] $rows [expr {$width + 1.8}]]
    return $cell
}
