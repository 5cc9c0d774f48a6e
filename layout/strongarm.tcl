# ==============================================================================
# strongarm: rail comparator, mirror-symmetric strips
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here strip.tcl]
set out [file join [file dirname $here] build layout strongarm]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
drc off

# tracks 0.8 um apart: lateral coupling slows the latch
set st::space_m3 0.80
set pitch [expr {$st::track_w + $st::space_m3}]

# ------------------------------------------------------------------------------
# Input pair and tail: INP's half, the tail in two halves, INN's mirror half;
# drain and source stripes swapped on the right so that each net mirrors its twin
# ------------------------------------------------------------------------------

st::strip strongarm_pair [concat \
    [st::mos dl  nfet_01v8 4 1   {VSS VSS VSS VSS} 2] \
    [st::mos m1a nfet_01v8 4 1   {dp INP cs VSS}   2] \
    [st::mos m1b nfet_01v8 4 1   {dp INP cs VSS}   2] \
    [st::mos mtl nfet_01v8 1 0.5 {cs CKS ta VSS}] \
    [st::mos mtr nfet_01v8 1 0.5 {ta CKS cs VSS}] \
    [st::mos m2b nfet_01v8 4 1   {dn INN cs VSS}   2] \
    [st::mos m2a nfet_01v8 4 1   {dn INN cs VSS}   2] \
    [st::mos dr  nfet_01v8 4 1   {VSS VSS VSS VSS} 2] \
] {{cs} {dp dn} {ta} {VSS}} \
  {{INP INN} {CKS} {VSS}} \
  {} {} {VSS}

# ------------------------------------------------------------------------------
# Latch: xa's half (devices gated by xb), xb's mirror half (gated by xa). Gate
# tracks xbg and xag, and the right reset gates' CKSR, are joined below.
# ------------------------------------------------------------------------------

st::strip strongarm_latch [concat \
    [st::mos r1  pfet_01v8 0.42 0.15 {xa CKS VDD VDD}] \
    [st::mos r3  pfet_01v8 0.42 0.15 {dp CKS VDD VDD}] \
    [st::mos m5  pfet_01v8 1.5  0.25 {xa xbg VDD VDD}] \
    [st::mos m3  nfet_01v8 1.5  0.25 {xa xbg dp VSS}] \
    [st::mos tb1 nfet_01v8 1    0.15 {VSS xbg tb1 VSS}] \
    [st::mos tb2 nfet_01v8 1    0.15 {tb2 xbg ta VSS}] \
    [st::mos ta1 nfet_01v8 1    0.15 {ta xag tb1 VSS}] \
    [st::mos ta2 nfet_01v8 1    0.15 {tb2 xag VSS VSS}] \
    [st::mos m4  nfet_01v8 1.5  0.25 {dn xag xb VSS}] \
    [st::mos m6  pfet_01v8 1.5  0.25 {VDD xag xb VDD}] \
    [st::mos r4  pfet_01v8 0.42 0.15 {VDD CKSR dn VDD}] \
    [st::mos r2  pfet_01v8 0.42 0.15 {VDD CKSR xb VDD}] \
] {{xa xb} {dp ta dn} {tb1} {tb2} {VDD} {VSS}} \
  {{CKS xbg xag CKSR} {jxa} {jxb}} \
  {}

# cross-coupling: xa from its drains (top, left) to its gates (bottom, right) over
# a jog on the second bottom level, xb the mirror over the third
lassign [dict get $st::strips strongarm_latch] lwidth - - - levels
set c [expr {round(50.0 * $lwidth) / 100.0}]
foreach {net gate sign jog} {xa xag 1 2 xb xbg -1 3} {
    lassign [dict get $levels [list top $net]] yt tx1 tx2
    lassign [dict get $levels [list bottom $gate]] yg gx1 gx2
    set yj [expr {-1.3 - ($jog - 1) * $pitch}]
    set xl [expr {$c - $sign * 1.6}]
    set xg [expr {$c + $sign * 2.4}]
    pc::hwire m3 $yt [expr {min($tx1, $xl - 0.3)}] [expr {max($tx2, $xl + 0.3)}] $st::track_w
    pc::hwire m3 $yj [expr {min($xl, $xg) - 0.3}] [expr {max($xl, $xg) + 0.3}] $st::track_w
    pc::hwire m3 $yg [expr {min($gx1, $xg - 0.3)}] [expr {max($gx2, $xg + 0.3)}] $st::track_w
    pc::vwire m4 $xl [expr {$yj - 0.2}] [expr {$yt + 0.2}] 0.40
    pc::vwire m4 $xg [expr {$yj - 0.2}] [expr {$yg + 0.2}] 0.40
    foreach {x y} [list $xl $yt $xl $yj $xg $yj $xg $yg] { pc::via via3 $x $y }
}

# ------------------------------------------------------------------------------
# Output: equal inverters on xa and xb, NOR SR latch (ia sets OUT, ib clears it)
# ------------------------------------------------------------------------------

st::strip strongarm_out [concat \
    [st::inv ia ia xa VDD VSS 0.42 0.84] \
    [st::mos nrp1 pfet_01v8 0.84 0.15 {nr_n1 ia VDD VDD}] \
    [st::mos nrn1 nfet_01v8 0.42 0.15 {outb ia VSS VSS}] \
    [st::mos nrp2 pfet_01v8 0.84 0.15 {outb OUT nr_n1 VDD}] \
    [st::mos nrn2 nfet_01v8 0.42 0.15 {outb OUT VSS VSS}] \
    [st::mos nsn2 nfet_01v8 0.42 0.15 {OUT outb VSS VSS}] \
    [st::mos nsp2 pfet_01v8 0.84 0.15 {OUT outb ns_n1 VDD}] \
    [st::mos nsn1 nfet_01v8 0.42 0.15 {OUT ib VSS VSS}] \
    [st::mos nsp1 pfet_01v8 0.84 0.15 {ns_n1 ib VDD VDD}] \
    [lreverse [st::inv ib ib xb VDD VSS 0.42 0.84]] \
] {{ia ib} {OUT} {outb} {nr_n1 ns_n1} {VDD} {VSS}} \
  {{ia ib} {OUT} {outb} {xa xb}} \
  {}

# ------------------------------------------------------------------------------
# Cell: pair, latch and output stacked and centred; metal4 drops join them
# ------------------------------------------------------------------------------

cellname create strongarm
load strongarm
lassign [st::stack {strongarm_pair 0 strongarm_latch 1.0 strongarm_out 1.0}] at height width
set centre [expr {$width / 2.0}]

# offset from the centre of a point along a net's track in a strip (0 its left
# end, 1 its right end)
proc track_offset {cell side net share} {
    global at centre
    lassign [dict get $at $cell] ox oy
    lassign [dict get [lindex [dict get $st::strips $cell] 4] [list $side $net]] y x1 x2
    return [expr {round(100.0 * ($ox + $x1 + $share * ($x2 - $x1) - $centre)) / 100.0}]
}
# CKS at the inner end of the reset gates' track, clear of the pair's VSS links
set dcks [expr {[track_offset strongarm_latch bottom CKS 1.0] - 0.3}]
set din  [track_offset strongarm_pair bottom INP 0.5]
set ddp  [track_offset strongarm_latch top dp 0.5]

# drops: net, offset from the centre (um), strips; mirrored pairs at equal offsets
set drops [list \
    CKS  $dcks               {strongarm_pair strongarm_latch} \
    CKS  [expr {-$dcks}]     {strongarm_pair strongarm_latch=CKSR} \
    ta   -0.8                {strongarm_pair strongarm_latch} \
    ta    0.8                {strongarm_pair strongarm_latch} \
    dp   $ddp                {strongarm_pair strongarm_latch} \
    dn   [expr {-$ddp}]      {strongarm_pair strongarm_latch} \
    INP  $din                {strongarm_pair} \
    INN  [expr {-$din}]      {strongarm_pair} \
    xa  -13.0                {strongarm_latch strongarm_out} \
    xb   13.0                {strongarm_latch strongarm_out} \
    VSS -18.6                {strongarm_pair strongarm_latch strongarm_out} \
    VDD  18.6                {strongarm_latch strongarm_out} \
    OUT   5.0                {strongarm_out} \
]
set spine [dict create]
foreach {net dx cells} $drops {
    set x [expr {round(100.0 * ($centre + $dx)) / 100.0}]
    if {![dict exists $spine $net]} { dict set spine $net [list $x {*}[st::drop $net $x $at $cells]] } \
    else { st::drop $net $x $at $cells }
}

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

set i 0
foreach net {VDD VSS CKS INP INN OUT} {
    lassign [dict get $spine $net] rx lo hi
    st::port_m4 $net [incr i] $rx [expr {$hi - 0.3}]
}
puts [format "strongarm: %.1f x %.1f um" $width $height]
writeall force
gds write [file join .. strongarm.gds]
quit -noprompt
