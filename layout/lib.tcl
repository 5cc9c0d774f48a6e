# ==============================================================================
# lib: device rows, columns and straps for the pump core
# ==============================================================================

namespace eval pc {
    variable dev      ;# device key -> {cell geometry}
    variable row      ;# row cell -> {width bottom top port-tracks bbox}
    variable col      ;# column cell -> {width height spines bbox rows-top}
    variable count 0
    array set dev {}
    array set row {}
    array set col {}
}

# ------------------------------------------------------------------------------
# Grid and paint
# ------------------------------------------------------------------------------

# wiring pitches (um)
set pc::track_pitch  0.66
set pc::track_width  0.34
set pc::stub_width   0.26
set pc::link_pitch   0.80
set pc::link_width   0.40
set pc::port_pitch   1.20
set pc::strap_width  1.60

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
# Rows: devices side by side, drains and sources up, gates down, packed tracks
# ------------------------------------------------------------------------------

# item: {name kind params nets options}
#   kind mos: params {type w l nf}, nets {D G S B}
#   kind res: params {type l nx}, nets {A B}
#   options: dnw NET (deep n-well ring on NET)
proc pc::row {cell items ports {gap 0.6}} {
    variable row
    set placed {}
    set x 0.6
    set top 0.0
    foreach item $items {
        lassign $item name kind params nets options
        set margin 0.0
        if {[dict exists $options dnw]} { set margin 2.4 }
        # well spacing: n-wells 1.27 um apart, 2 um next to a 5 V well
        # deep n-well 4.5 um from any other n-well, 6.3 um from another deep n-well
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
        switch $kind {
            mos {
                lassign $params type w l nf
                set args [list w $w l $l nf $nf topc 0 botc 1 viagt 100]
                set terms_proc pc::mos_terminals
            }
            res {
                lassign $params type l nx
                set args [list l $l nx $nx snake 1]
                set terms_proc pc::res_terminals
            }
        }
        set devcell [pc::device $type {*}$args]
        set geo [pc::geometry $type {*}$args]
        lassign [lindex [dict get $geo FIXED_BBOX] 0] bx1 by1 bx2 by2
        set ox [expr {$x + 0.6 + $margin - $bx1}]
        set oy [expr {$margin - $by1}]
        lappend placed [list $name $kind $devcell $geo $ox $oy $nets $options $terms_proc]
        set x [expr {$ox + $bx2 + $margin + $gap}]
        set top [expr {max($top, $oy + $by2 + $margin)}]
    }
    set devices_end $x

    cellname create $cell
    load $cell
    set terminals {}
    foreach p $placed {
        lassign $p name kind devcell geo ox oy nets options terms_proc
        pc::place $devcell $ox $oy
        if {$kind eq "mos"} { pc::mos_extras $geo $ox $oy } else { pc::res_extras $geo $ox $oy }
        set roles [expr {$kind eq "mos" ? {D G S B} : {A B}}]
        foreach t [$terms_proc $geo] {
            lassign $t role tx ty side
            set net [lindex $nets [lsearch $roles $role]]
            lappend terminals [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $side]
        }
        if {[dict exists $options dnw]} {
            lassign [lindex [dict get $geo FIXED_BBOX] 0] bx1 by1 bx2 by2
            set m 2.4
            set d [list [expr {$ox + $bx1 - $m + 0.6}] [expr {$oy + $by1 - $m + 0.6}] \
                        [expr {$ox + $bx2 + $m - 0.6}] [expr {$oy + $by2 + $m - 0.6}]]
            pc::dnw $d
            lassign $d dx1 dy1 dx2 dy2
            set tx [expr {$dx1 + 0.9}]
            set ty [expr {$dy2 + 0.03}]
            lappend terminals [list [dict get $options dnw] $tx $ty top]
        }
    }

    # spans: each net's terminals in each channel
    set width [expr {$devices_end + 0.6}]
    set span [dict create]
    foreach t $terminals {
        lassign $t net tx ty side
        set key [list $side $net]
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] x1 x2
            dict set span $key [list [expr {min($x1, $tx)}] [expr {max($x2, $tx)}]]
        } else {
            dict set span $key [list $tx $tx]
        }
    }

    # links between the channels for nets inside the row, near their terminals
    set links [dict create]
    set taken {}
    dict for {key xs} $span {
        lassign $key side net
        if {$side ne "top" || [lsearch $ports $net] >= 0} { continue }
        if {![dict exists $span [list bottom $net]]} { continue }
        lassign $xs a1 a2
        lassign [dict get $span [list bottom $net]] b1 b2
        set lx [expr {(min($a1, $b1) + max($a2, $b2)) / 2.0}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $taken {
                if {abs($other - $lx) < $pc::link_pitch} { set lx [expr {$other + $pc::link_pitch}]; set moved 1 }
            }
        }
        lappend taken $lx
        dict set links $net $lx
        foreach side {top bottom} {
            lassign [dict get $span [list $side $net]] x1 x2
            dict set span [list $side $net] [list [expr {min($x1, $lx)}] [expr {max($x2, $lx)}]]
        }
    }
    if {[llength $taken]} { set width [expr {max($width, [tcl::mathfunc::max {*}$taken] + 0.6)}] }

    # tracks: left-edge packing, one level holds nets whose spans do not meet
    set tracks {}
    set level_end(top) {}
    set level_end(bottom) {}
    set order {}
    dict for {key xs} $span {
        lassign $xs x1 x2
        lassign $key side net
        if {[lsearch $ports $net] >= 0} { set x2 [expr {$width + 1.0}] }
        lappend order [list [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $side $net]
    }
    foreach item [lsort -real -index 0 $order] {
        lassign $item x1 x2 side net
        set ends $level_end($side)
        set level [llength $ends]
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.4 < $x1} { set level $i; break }
        }
        if {$level == [llength $ends]} { lappend ends $x2 } else { lset ends $level $x2 }
        set level_end($side) $ends
        if {$side eq "top"} {
            set ty [expr {$top + 0.8 + $level * $pc::track_pitch}]
        } else {
            set ty [expr {-1.3 - $level * $pc::track_pitch}]
        }
        dict set ytrack [list $side $net] $ty
        pc::hwire m3 $ty $x1 [expr {min($x2, $width)}] $pc::track_width
        lappend tracks [list $net $ty]
    }
    set ymax [expr {$top + 0.8 + [llength $level_end(top)] * $pc::track_pitch}]
    set ymin [expr {-1.3 - [llength $level_end(bottom)] * $pc::track_pitch}]

    # stubs
    foreach t $terminals {
        lassign $t net tx ty side
        set yt [dict get $ytrack [list $side $net]]
        if {$side eq "top"} {
            pc::vwire m2 $tx $ty [expr {$yt + 0.19}] $pc::stub_width
        } else {
            pc::vwire m2 $tx [expr {$yt - 0.19}] $ty $pc::stub_width
        }
        pc::via via2 $tx $yt
    }

    dict for {net lx} $links {
        set y1 [dict get $ytrack [list bottom $net]]
        set y2 [dict get $ytrack [list top $net]]
        pc::vwire m4 $lx [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $pc::link_width
        pc::via via3 $lx $y1
        pc::via via3 $lx $y2
    }

    set exported {}
    foreach t $tracks {
        if {[lsearch $ports [lindex $t 0]] >= 0} { lappend exported $t }
    }
    set bbox [list 0.0 [expr {$ymin - 0.4}] $width $ymax]

    set row($cell) [list $width [expr {$ymin - 0.4}] [expr {$ymax}] $exported $bbox]
    return $cell
}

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
# Columns: rows stacked, a spine of metal4 verticals joins each net's tracks
# ------------------------------------------------------------------------------

# rows: list of {rowcell netmap}; netmap maps the row's port nets to column nets
proc pc::column {cell rows ports {y0 0.0} {hmin 0.0}} {
    variable row
    variable col
    set y $y0
    set wmax 0.0
    set placed {}
    foreach r $rows {
        lassign $r rc map
        lassign $row($rc) w ymin ymax tracks
        set oy [expr {$y - $ymin}]
        lappend placed [list $rc $map 0.0 $oy]
        set y [expr {$oy + $ymax + 0.3}]
        set wmax [expr {max($wmax, $w)}]
    }
    set height [expr {max($y, $hmin)}]

    # spine nets: ports first seen order, then nets on two or more tracks
    set seen [dict create]
    foreach p $placed {
        lassign $p rc map ox oy
        foreach t [lindex $row($rc) 3] {
            set net [lindex $t 0]
            if {[dict exists $map $net]} { set net [dict get $map $net] }
            dict incr seen $net
        }
    }
    set inner {}
    dict for {net n} $seen {
        if {[lsearch $ports $net] < 0 && $n > 1} { lappend inner $net }
    }
    set x [expr {$wmax + 1.0}]
    foreach net $inner {
        dict set spine $net $x
        set x [expr {$x + $pc::link_pitch}]
    }
    set x [expr {$x + 0.8}]
    foreach net $ports {
        dict set spine $net $x
        set x [expr {$x + $pc::port_pitch}]
    }
    set width [expr {$x}]

    cellname create $cell
    load $cell
    set ext [dict create]
    foreach p $placed {
        lassign $p rc map ox oy
        pc::place $rc $ox $oy
        set w [lindex $row($rc) 0]
        foreach t [lindex $row($rc) 3] {
            lassign $t net ty
            if {[dict exists $map $net]} { set net [dict get $map $net] }
            if {![dict exists $spine $net]} { continue }
            set sx [dict get $spine $net]
            set ya [expr {$oy + $ty}]
            pc::hwire m3 $ya [expr {$ox + $w - 0.4}] [expr {$sx + 0.3}] $pc::track_width
            pc::via via3 $sx $ya
            dict lappend ext $net $ya
        }
    }
    dict for {net sx} $spine {
        set ys [dict get $ext $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {[lsearch $ports $net] >= 0} { set y1 0.0; set y2 $height }
        pc::vwire m4 $sx [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $pc::link_width
    }
    set spines {}
    foreach net $ports { lappend spines $net [dict get $spine $net] }
    set bbox [list 0.0 0.0 $width $height]

    set col($cell) [list $width $height $spines $bbox $y]
    return $cell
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
    variable col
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
    set col($cell) [list [expr {$width + 3.0}] $height [lsort -real $centres] $rows [expr {$width + 1.8}]]
    return $cell
}
