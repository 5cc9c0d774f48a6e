# ==============================================================================
# divider: rail divider, tap capacitors and reference filters
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set out [file join [file dirname $here] build layout divider]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
drc off

# widths and pitches (um)
set track_w  0.34
set track_p  0.66
set stub_w   0.26
set strap_w  1.60
set strap_p  3.20
set drop_w   1.60
set drop_p   3.20

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# unit strips 1.41 x 40 um; a row of 73 holds a dummy and 72 units
set row_cell [pc::device sky130_fd_pr__res_high_po_1p41 l 40 nx 73]
set row_geo  [pc::geometry sky130_fd_pr__res_high_po_1p41 l 40 nx 73]
set ra_cell  [pc::device sky130_fd_pr__res_high_po_1p41 l 44.415 nx 1]
set ra_geo   [pc::geometry sky130_fd_pr__res_high_po_1p41 l 44.415 nx 1]
set ts_cell  [pc::device sky130_fd_pr__res_high_po_1p41 l 40 nx 1]
set ts_geo   [pc::geometry sky130_fd_pr__res_high_po_1p41 l 40 nx 1]
set rb_cell  [pc::device sky130_fd_pr__res_high_po_1p41 l 46.075 nx 1]
set rb_geo   [pc::geometry sky130_fd_pr__res_high_po_1p41 l 46.075 nx 1]

# reference resistor: 1105.1 um of 0.35 um snaked in 30 segments
set rr_cell  [pc::device sky130_fd_pr__res_high_po_0p35 l 36.835 nx 30 snake 1]
set rr_geo   [pc::geometry sky130_fd_pr__res_high_po_0p35 l 36.835 nx 30 snake 1]

# MIM units by name, 25 um long; one above 30 um wide is two halves in parallel
set caps {
    ca275 {29.81}
    cb275 {29.53}
    ca280 {26.15}
    cb280 {16.60 16.60}
    ca285 {26.75}
    cb285 {16.295 16.295}
}
foreach {name units} $caps {
    foreach w $units {
        set cap_cell($w) [pc::device sky130_fd_pr__cap_mim_m3_1 w $w l 25]
        set cap_geo($w)  [pc::geometry sky130_fd_pr__cap_mim_m3_1 w $w l 25]
    }
}

cellname create divider
load divider

# ------------------------------------------------------------------------------
# String: left row, the tap resistors around one unit, right row; units of
# the bottom (B) and top (T) parts interleaved, mirrored about the centre
# ------------------------------------------------------------------------------

# strips of a placed resistor cell: {x top-contact-y bottom-contact-y}, left to right
proc strips {geo ox oy} {
    set by [dict create]
    foreach r [dict get $geo xpolycontact] {
        lassign $r x1 y1 x2 y2
        set x [format %.3f [expr {$ox + ($x1 + $x2) / 2.0}]]
        dict lappend by $x [expr {$oy + ($y1 + $y2) / 2.0}]
    }
    set out {}
    foreach x [lsort -real [dict keys $by]] {
        set ys [lsort -real [dict get $by $x]]
        lappend out [list $x [lindex $ys 1] [lindex $ys 0]]
    }
    return $out
}

proc width_of {geo} {
    lassign [lindex [dict get $geo FIXED_BBOX] 0] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {-$x1}]]
}

set gap 0.5
set x 0.0
set phys {}
foreach {cell geo role} [list $row_cell $row_geo L $ra_cell $ra_geo RA $ts_cell $ts_geo TS \
                              $rb_cell $rb_geo RB $row_cell $row_geo R] {
    lassign [width_of $geo] w left
    set ox [expr {$x + $left}]
    pc::place $cell $ox 0.0
    set list [strips $geo $ox 0.0]
    if {$role eq "L" || $role eq "R"} {
        set i 0
        foreach s $list { lappend phys [list $role $i {*}$s]; incr i }
    } else {
        lappend phys [list $role 0 {*}[lindex $list 0]]
    }
    set x [expr {$x + $w + $gap}]
}
set string_w [expr {$x - $gap}]

# left row: dummy at 0, then 72 slots (31 B, 41 T, spread evenly); right row mirrored,
# dummy at 72
proc left_group {i} {
    expr {int($i * 31 / 72) > int(($i - 1) * 31 / 72) ? "B" : "T"}
}
set units {}
foreach p $phys {
    lassign $p role i x yt yb
    switch $role {
        L  { set g [expr {$i == 0 ? "D" : [left_group $i]}] }
        R  { set g [expr {$i == 72 ? "D" : [left_group [expr {72 - $i}]]}] }
        TS { set g T }
        default { set g $role }
    }
    lappend units [list $g $x $yt $yb]
}

# terminals: {net x y side}; chains alternate their links top and bottom
set terms {}
foreach group {B T} first {VSS T275} last {T285 RAIL} {
    set chain [lsearch -all -inline -index 0 $units $group]
    set n [llength $chain]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $chain $k] g x yt yb
        # link k joins unit k and k+1: top when k is even
        set up   [expr {$k < $n - 1 ? ($k % 2 == 0 ? "top" : "bottom") : ""}]
        set down [expr {$k > 0 ? (($k - 1) % 2 == 0 ? "top" : "bottom") : ""}]
        foreach side {top bottom} y [list $yt $yb] {
            if {$side eq $up} {
                set net "${group}l$k"
            } elseif {$side eq $down} {
                set net "${group}l[expr {$k - 1}]"
            } elseif {$k == 0} {
                set net $first
            } else {
                set net $last
            }
            lappend terms [list $net $x $y $side]
        }
    }
}
foreach u $units {
    lassign $u g x yt yb
    switch $g {
        RA { lappend terms [list T280 $x $yt top] [list T285 $x $yb bottom] }
        RB { lappend terms [list T280 $x $yt top] [list T275 $x $yb bottom] }
        D  { lappend terms [list VSS $x $yb bottom] }
    }
}

# channel levels: link nets by chain, then the taps and ends
proc level_of {side net} {
    if {[string match Bl* $net]} { return 0 }
    if {[string match Tl* $net]} { return 1 }
    return [dict get [expr {$side eq "top" ? {T280 2 RAIL 3} : {VSS 2 T285 3 T275 4}}] $net]
}
lassign [lindex [dict get $rb_geo FIXED_BBOX] 0] - - - rb_top
set y_top [expr {$rb_top + 0.8}]
set y_bot [expr {-$rb_top - 0.8}]

# spans, tracks, stubs
set span [dict create]
foreach t $terms {
    lassign $t net x y side
    set key [list $side $net]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
proc track_y {side net} {
    global y_top y_bot track_p
    set l [level_of $side $net]
    return [expr {$side eq "top" ? $y_top + $l * $track_p : $y_bot - $l * $track_p}]
}
set ends [dict create]
dict for {key xs} $span {
    lassign $key side net
    lassign $xs x1 x2
    set y [track_y $side $net]
    pc::hwire m3 $y [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $track_w
    dict set ends $key [list $y [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]]
}
foreach t $terms {
    lassign $t net x y side
    set yt [track_y $side $net]
    pc::via via1 $x $y
    if {$side eq "top"} {
        pc::vwire m2 $x $y [expr {$yt + 0.19}] $stub_w
    } else {
        pc::vwire m2 $x [expr {$yt - 0.19}] $y $stub_w
    }
    pc::via via2 $x $yt
}

# dummies: both ends joined over the strip; the guard rings tied at each row's dummy
foreach u $units {
    lassign $u g x yt yb
    if {$g ne "D"} { continue }
    pc::via via1 $x $yt
    pc::vwire m2 $x $yb $yt $stub_w
    set yr [lindex [dict get $row_geo FIXED_BBOX] 0 1]
    pc::rect mcon [expr {$x - 0.085}] [expr {$yr - 0.085}] [expr {$x + 0.085}] [expr {$yr + 0.085}]
    pc::via via1 $x $yr
}

# ------------------------------------------------------------------------------
# Band 1 straps (metal4) below the string; drops (metal5) reach them
# ------------------------------------------------------------------------------

set y_band1 [expr {$y_bot - 4 * $track_p - 3.0}]
set band1 {T285 T275 T280 RAIL VSS}
foreach net $band1 {
    set strap_y($net) [expr {$y_band1 - [lsearch $band1 $net] * $strap_p}]
}
set drops {}

# drop from a net's string track (via3, via4) to its strap
proc string_drop {side net x} {
    global ends drops strap_y drop_w
    lassign [dict get $ends [list $side $net]] y x1 x2
    if {$x < $x1 || $x > $x2} { pc::hwire m3 $y [expr {min($x1, $x - 0.8)}] [expr {max($x2, $x + 0.8)}] 0.34 }
    pc::rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    pc::via via3 $x $y
    pc::via via4 $x $y
    lappend drops [list $net $x $y $strap_y($net)]
}

# ------------------------------------------------------------------------------
# Capacitors: each MIM's metal3 sheet with an ear on the right, a via stack to
# metal5 on the ear (bottom plate) and a via4 on the top plate
# ------------------------------------------------------------------------------

# place a MIM with the top of its sheet at ytop (face up) or its bottom at ybot
# (face down); returns {x-right plate-x plate-y ear-x ear-y}
proc place_cap {w x0 yedge face} {
    global cap_cell cap_geo
    set geo $cap_geo($w)
    lassign [pc::bounds [dict get $geo metal3]] mx1 my1 mx2 my2
    lassign [pc::bounds [dict get $geo mimcapcontact]] px1 py1 px2 py2
    set cx [expr {$x0 - $mx1}]
    set cy [expr {$face eq "up" ? $yedge - $my2 : $yedge - $my1}]
    pc::place $cap_cell($w) $cx $cy
    set xr [expr {$cx + $mx2}]
    if {$face eq "up"} {
        set e1 [expr {$cy + $my2 - 3.0}]
    } else {
        set e1 [expr {$cy + $my1}]
    }
    pc::rect m3 [expr {$xr - 0.1}] $e1 [expr {$xr + 3.0}] [expr {$e1 + 3.0}]
    set ex [expr {round(100.0 * ($xr + 1.6)) / 100.0}]
    set ey [expr {$e1 + 1.5}]
    pc::rect m4 [expr {$ex - 0.8}] [expr {$ey - 0.8}] [expr {$ex + 0.8}] [expr {$ey + 0.8}]
    pc::via via3 $ex $ey
    pc::via via4 $ex $ey
    # top plate: its metal4 carried past the sheet's edge to a via4 (a via4 over the
    # MIM contact fails Magic's contact width rule)
    set px [expr {round(100.0 * ($cx + ($px1 + $px2) / 2.0)) / 100.0}]
    if {$face eq "up"} {
        set y1 [expr {$cy + $py2 - 0.5}]
        set py [expr {$cy + $my2 + 1.6}]
        set y2 [expr {$py + 0.6}]
    } else {
        set y2 [expr {$cy + $py1 + 0.5}]
        set py [expr {$cy + $my1 - 1.6}]
        set y1 [expr {$py - 0.6}]
    }
    pc::rect m4 [expr {$px - 0.8}] $y1 [expr {$px + 0.8}] $y2
    pc::via via4 $px $py
    return [list [expr {$xr + 3.0}] $px $py $ex $ey]
}

# row 1: the tap pairs below band 1, centred under the string
set y_row1 [expr {$y_band1 - ([llength $band1] - 1) * $strap_p - $strap_w / 2.0 - 4.5}]
set pairs {285 280 275}
set row1_w 0.0
foreach t $pairs {
    foreach c {ca cb} {
        foreach w [dict get $caps $c$t] {
            lassign [pc::bounds [dict get $cap_geo($w) metal3]] mx1 - mx2
            set row1_w [expr {$row1_w + $mx2 - $mx1 + 3.0 + 2.0}]
        }
    }
    set row1_w [expr {$row1_w + 2.0}]
}
set x [expr {round(50.0 * ($string_w - $row1_w)) / 100.0}]
foreach t $pairs {
    foreach c {ca cb} bottom {RAIL VSS} {
        foreach w [dict get $caps $c$t] {
            lassign [place_cap $w $x $y_row1 up] xr px py ex ey
            lappend drops [list T$t $px $py $strap_y(T$t)] [list $bottom $ex $ey $strap_y($bottom)]
            set x [expr {$xr + 2.0}]
        }
    }
    set x [expr {$x + 2.0}]
}
set row1_bottom [expr {$y_row1 - 25.4}]

# the string's own drops: net, channel, x (um)
foreach {net side x} {
    VSS  bottom  30.0
    T275 bottom 110.0
    T285 bottom 141.0
    T280 top    147.41
    RAIL top    283.7
} {
    string_drop $side $net $x
}

# row 2: reference blocks, each a snaked resistor and its two MIMs, over band 2
set rr_h [expr {[lindex [dict get $rr_geo FIXED_BBOX] 0 3] - [lindex [dict get $rr_geo FIXED_BBOX] 0 1]}]
set y_row2 [expr {$row1_bottom - 3.0 - $rr_h}]
set y_band2 [expr {$y_row2 - 4.5 - $strap_w / 2.0}]
set band2 {R285 R280 R275 VREF VSS2}
foreach net $band2 {
    set strap_y($net) [expr {$y_band2 - [lsearch $band2 $net] * $strap_p}]
}
lassign [lindex [dict get $rr_geo FIXED_BBOX] 0] rx1 ry1 rx2 ry2
set row2_w 0.0
foreach t $pairs {
    set row2_w [expr {$row2_w + $rx2 - $rx1 + 2.0 + 4.0}]
    foreach c {ca cb} {
        foreach w [dict get $caps $c$t] {
            lassign [pc::bounds [dict get $cap_geo($w) metal3]] mx1 - mx2
            set row2_w [expr {$row2_w + $mx2 - $mx1 + 3.0 + 2.0}]
        }
    }
}
set x [expr {round(50.0 * ($string_w - $row2_w)) / 100.0}]
foreach t $pairs {
    # resistor: VREF at its left end, R at its right end
    set ox [expr {$x - $rx1}]
    set oy [expr {$y_row2 - $ry1}]
    pc::place $rr_cell $ox $oy
    pc::res_extras $rr_geo $ox $oy
    foreach term [pc::res_terminals $rr_geo] net [list VREF R$t] {
        lassign $term role tx ty
        set tx [expr {$ox + $tx}]
        set ty [expr {$oy + $ty}]
        pc::via via2 $tx $ty
        pc::rect m3 [expr {$tx - 0.35}] [expr {$ty - 0.35}] [expr {$tx + 0.35}] [expr {$ty + 0.35}]
        pc::via via3 $tx $ty
        pc::via via4 $tx $ty
        lappend drops [list $net $tx $ty $strap_y($net)]
    }
    set x [expr {$x + $rx2 - $rx1 + 2.0}]
    # each reference MIM the same as its tap's
    foreach c {ca cb} {
        foreach w [dict get $caps $c$t] {
            lassign [place_cap $w $x $y_row2 down] xr px py ex ey
            lappend drops [list R$t $px $py $strap_y(R$t)] [list VSS2 $ex $ey $strap_y(VSS2)]
            set x [expr {$xr + 2.0}]
        }
    }
    set x [expr {$x + 4.0}]
}

# ------------------------------------------------------------------------------
# Drops and straps
# ------------------------------------------------------------------------------

# the two VSS straps joined left of everything
set x_vss [expr {min(0.0, [expr {round(50.0 * ($string_w - $row2_w)) / 100.0}]) - 4.0}]
lappend drops [list VSS $x_vss $strap_y(VSS2) $strap_y(VSS)] [list VSS2 $x_vss $strap_y(VSS) $strap_y(VSS2)]

# metal5 drops of different nets 3.2 um apart wherever they run side by side
foreach d $drops {
    lassign $d net x ya yb
    set lo($d) [expr {min($ya, $yb) - 0.71}]
    set hi($d) [expr {max($ya, $yb) + 0.71}]
}
foreach d $drops {
    foreach e $drops {
        if {[lindex $d 0] eq [lindex $e 0] || [lindex $d 1] == [lindex $e 1]} { continue }
        if {abs([lindex $d 1] - [lindex $e 1]) < $drop_p && $lo($d) < $hi($e) + 1.6 && $lo($e) < $hi($d) + 1.6} {
            error "divider: drops [lrange $d 0 1] and [lrange $e 0 1] meet"
        }
    }
}
set strap_x [dict create]
foreach d $drops {
    lassign $d net x ya yb
    pc::vwire m5 $x $lo($d) $hi($d) $drop_w
    pc::via via4 $x $yb
    dict lappend strap_x $net $x
}
set port_order {RAIL VREF VSS T275 T280 T285 R275 R280 R285}
foreach net [concat $band1 $band2] {
    set xs [dict get $strap_x $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 1.0, $x1 + 8.0)}]
    pc::hwire m4 $strap_y($net) $x1 $x2 $strap_w
    set i [lsearch $port_order $net]
    if {$i >= 0} {
        pc::setbox [expr {$x1 + 0.2}] [expr {$strap_y($net) - 0.5}] [expr {$x1 + 1.2}] [expr {$strap_y($net) + 0.5}]
        label $net c m4
        port make [expr {$i + 1}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts [format "divider: string %.1f um wide, straps down to %.1f um" $string_w $strap_y(VSS2)]
writeall force
gds write [file join .. divider.gds]
quit -noprompt
