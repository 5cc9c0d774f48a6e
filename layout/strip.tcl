# ==============================================================================
# strip: device rows with hand-set channel levels
# ==============================================================================

namespace eval st {
    variable strips [dict create]   ;# cell -> {width bottom top tracks levels links}
}

# widths and pitches (um)
set st::track_w  0.34
set st::stub_w   0.26
set st::link_w   0.40
set st::link_p   0.80
set st::space_m3 0.32

# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

proc st::mos {name type w l nets {nf 1}} {
    return [list [list $name mos [list sky130_fd_pr__$type $w $l $nf] $nets {}]]
}

# unit resistor of nx snaked segments (nx even: both ends at the bottom)
proc st::res {name type l nx nets} {
    return [list [list $name res [list sky130_fd_pr__$type $l $nx] $nets {}]]
}

proc st::inv {name y a vdd vss wn wp {ptype pfet_01v8} {lp 0.15}} {
    return [concat \
        [st::mos ${name}n nfet_01v8 $wn 0.15 [list $y $a $vss $vss]] \
        [st::mos ${name}p $ptype    $wp $lp  [list $y $a $vdd $vdd]]]
}

# ------------------------------------------------------------------------------
# Strip: items left to right; drains and sources up, gates and resistor ends down;
# top and bottom: channel levels, each a list of nets; leave: nets whose tracks run
# to the right edge; same: groups of nets whose tracks get one common span; ends:
# nets linked between the channels at both ends of their bottom span, not the middle
# ------------------------------------------------------------------------------

proc st::strip {cell items top bottom leave {same {}} {ends {}}} {
    variable strips
    variable track_w
    variable stub_w
    variable link_w
    variable link_p
    variable space_m3
    set placed {}
    set x 0.6
    set dtop 0.0
    foreach item $items {
        lassign $item name kind params nets options
        # n-wells 0.7 um apart beyond the generator's own margin
        set well [string match *pfet* [lindex $params 0]]
        if {[info exists prev] && $well && $prev} { set x [expr {$x + 0.7}] }
        set prev $well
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
        set ox [expr {$x + 0.6 - $bx1}]
        set oy [expr {-$by1}]
        lappend placed [list $kind $devcell $geo $ox $oy $nets]
        set x [expr {$ox + $bx2 + 0.6}]
        set dtop [expr {max($dtop, $oy + $by2)}]
    }

    cellname create $cell
    load $cell
    set terms {}
    foreach p $placed {
        lassign $p kind devcell geo ox oy nets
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
        foreach t $tl {
            lassign $t role tx ty side
            lappend terms [list [lindex $nets [lsearch $roles $role]] \
                [expr {$ox + $tx}] [expr {$oy + $ty}] $side]
        }
    }
    set width [expr {$x + 0.6}]

    # levels: y of each net's track in each channel
    set ytrack [dict create]
    foreach side {top bottom} levels [list $top $bottom] {
        set y [expr {$side eq "top" ? $dtop + 0.8 : -1.3}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set first 1
        foreach level $levels {
            if {!$first} { set y [expr {$y + $sign * ($track_w + $space_m3)}] }
            set first 0
            foreach net $level { dict set ytrack [list $side $net] $y }
        }
        set edge($side) [expr {$y + $sign * ($track_w / 2.0 + 0.4)}]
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
        if {[lsearch $ends $net] >= 0} {
            set lxs [list [expr {round(100.0 * $b1) / 100.0}] [expr {round(100.0 * $b2) / 100.0}]]
        } else {
            # on the 10 nm grid: Magic drops a via3 cut that snapping narrows
            set lx [expr {round(50.0 * (min($a1, $b1) + max($a2, $b2))) / 100.0}]
            set moved 1
            while {$moved} {
                set moved 0
                foreach o $taken {
                    if {abs($o - $lx) < $link_p - 0.001} { set lx [expr {$o + $link_p}]; set moved 1 }
                }
            }
            set lxs [list $lx]
        }
        foreach lx $lxs {
            lappend taken $lx
            dict lappend links $net $lx
            foreach s {top bottom} {
                lassign [dict get $span [list $s $net]] x1 x2
                dict set span [list $s $net] [list [expr {min($x1, $lx)}] [expr {max($x2, $lx)}]]
            }
        }
    }
    if {[llength $taken]} { set width [expr {max($width, [tcl::mathfunc::max {*}$taken] + 0.8)}] }

    # matched nets: one common span
    foreach group $same {
        set x1 1e9
        set x2 -1e9
        foreach key $group {
            lassign [dict get $span $key] a b
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        foreach key $group { dict set span $key [list $x1 $x2] }
    }

    # tracks: leaving nets run to the right edge; nets sharing a level must not meet
    set tracks [dict create]
    dict for {key xs} $span {
        lassign $key side net
        lassign $xs x1 x2
        # at least 0.8 um long: metal3's least area
        set grow [expr {max(0.3, (0.8 - ($x2 - $x1)) / 2.0)}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
        set exported 0
        if {[lsearch $leave $net] >= 0 && ($side eq "top" || ![dict exists $span [list top $net]])} {
            set x2 $width
            set exported 1
        }
        dict set span $key [list $x1 $x2]
        set y [dict get $ytrack $key]
        pc::hwire m3 $y $x1 $x2 $track_w
        if {$exported} { dict lappend tracks $net [list $y $track_w $x2] }
    }
    dict for {key xs} $span {
        lassign $key side net
        lassign $xs x1 x2
        set y [dict get $ytrack $key]
        dict for {key2 xs2} $span {
            lassign $key2 side2 net2
            if {$side2 ne $side || $net2 eq $net} { continue }
            if {[dict get $ytrack $key2] != $y} { continue }
            lassign $xs2 u1 u2
            if {$u1 < $x2 + 0.4 && $x1 < $u2 + 0.4} { error "strip $cell: $net meets $net2 on one level" }
        }
    }

    # stubs from the terminals, links across
    foreach t $terms {
        lassign $t net tx ty side
        set yt [dict get $ytrack [list $side $net]]
        if {$side eq "top"} {
            pc::vwire m2 $tx $ty [expr {$yt + 0.19}] $stub_w
        } else {
            pc::vwire m2 $tx [expr {$yt - 0.19}] $ty $stub_w
        }
        pc::via via2 $tx $yt
    }
    dict for {net lxs} $links {
        set y1 [dict get $ytrack [list bottom $net]]
        set y2 [dict get $ytrack [list top $net]]
        foreach lx $lxs {
            pc::vwire m4 $lx [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $link_w
            pc::via via3 $lx $y1
            pc::via via3 $lx $y2
        }
    }
    set levels [dict create]
    dict for {key xs} $span { dict set levels $key [list [dict get $ytrack $key] {*}$xs] }
    dict set strips $cell [list $width $edge(bottom) $edge(top) $tracks $levels $taken]
    return $cell
}

# ------------------------------------------------------------------------------
# Stacks: strips placed bottom to top, joined by metal4 risers and drops
# ------------------------------------------------------------------------------

# plan: {strip gap ...} bottom to top, each gap (um) below its strip, each strip
# centred on the widest; places the strips in the open cell, returns
# {at top width}
proc st::stack {plan} {
    variable strips
    set wide 0.0
    foreach {cell gap} $plan { set wide [expr {max($wide, [lindex [dict get $strips $cell] 0])}] }
    set at [dict create]
    set y 0.0
    set first 1
    foreach {cell gap} $plan {
        lassign [dict get $strips $cell] w lo hi
        if {$first} { set oy [expr {-$lo}] } else { set oy [expr {$y + $gap - $lo}] }
        set first 0
        set ox [expr {round(50.0 * ($wide - $w)) / 100.0}]
        pc::place $cell $ox $oy
        dict set at $cell [list $ox $oy]
        set y [expr {$oy + $hi}]
    }
    return [list $at $y $wide]
}

# riser of net at x: joins the net's leaving tracks in the listed strips;
# y1 y2 stretch it
proc st::riser {net x at cells {y1 ""} {y2 ""}} {
    variable strips
    set ys {}
    foreach cell $cells {
        lassign [dict get $at $cell] ox oy
        set tracks [lindex [dict get $strips $cell] 3]
        if {![dict exists $tracks $net]} { error "riser $net: $cell has no track $net" }
        foreach t [dict get $tracks $net] {
            lassign $t ty tw tx2
            set y [expr {$oy + $ty}]
            pc::hwire m3 $y [expr {$ox + $tx2 - 0.3}] [expr {$x + 0.3}] $tw
            pc::via via3 $x $y
            lappend ys $y
        }
    }
    if {$y1 ne ""} { lappend ys $y1 $y2 }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    pc::vwire m4 $x $lo $hi 0.40
    return [list $lo $hi]
}

# drop of net at x: a metal4 wire down through the listed strips, a via3 on the
# net's track in each (top channel, else bottom), the track stretched to x; a
# strip given as cell=name has the net's track under that name
proc st::drop {net x at cells} {
    variable strips
    variable track_w
    variable link_p
    set ys {}
    set whole $net
    foreach entry $cells {
        lassign [split $entry =] cell alias
        set net [expr {$alias eq "" ? $whole : $alias}]
        lassign [dict get $at $cell] ox oy
        lassign [dict get $strips $cell] - - - - levels links
        set key [list top $net]
        if {![dict exists $levels $key]} { set key [list bottom $net] }
        if {![dict exists $levels $key]} { error "drop $net: $cell has no track $net" }
        lassign [dict get $levels $key] ty tx1 tx2
        set lx [expr {$x - $ox}]
        # a stretched track must not meet another net's on its level
        set nx1 [expr {min($tx1, $lx - 0.3)}]
        set nx2 [expr {max($tx2, $lx + 0.3)}]
        dict for {key2 l2} $levels {
            lassign $l2 y2 u1 u2
            if {$key2 eq $key || $y2 != $ty} { continue }
            if {$u1 < $nx2 + 0.4 && $nx1 < $u2 + 0.4} { error "drop $net: its track in $cell meets [lindex $key2 1]" }
        }
        set y [expr {$oy + $ty}]
        pc::hwire m3 $y [expr {$ox + $nx1}] [expr {$ox + $nx2}] $track_w
        pc::via via3 $x $y
        lappend ys $y
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    # clear of the links of every strip that it passes
    dict for {cell o} $at {
        lassign $o ox oy
        lassign [dict get $strips $cell] - bottom top - - links
        if {$oy + $bottom > $hi || $oy + $top < $lo} { continue }
        foreach l $links {
            if {abs($ox + $l - $x) < $link_p - 0.01} { error "drop $net: meets a link of $cell at [format %.2f [expr {$ox + $l}]]" }
        }
    }
    pc::vwire m4 $x $lo $hi 0.40
    return [list $lo $hi]
}

# label a port on metal4 at (x, y)
proc st::port_m4 {net index x y} {
    pc::setbox [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c m4
    port make $index
}
