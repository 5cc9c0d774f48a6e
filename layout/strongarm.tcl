# ==============================================================================
# strongarm: rail comparator as one strip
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

# ------------------------------------------------------------------------------
# Input pair and tail: ABBA, W 8 a half in two fingers, dummies tied to VSS
# ------------------------------------------------------------------------------

st::strip strongarm_pair [concat \
    [st::mos dl  nfet_01v8 4 1 {VSS VSS VSS VSS} 2] \
    [st::mos m1a nfet_01v8 4 1 {dp INP cs VSS}   2] \
    [st::mos m2a nfet_01v8 4 1 {dn INN cs VSS}   2] \
    [st::mos mt  nfet_01v8 1 1 {cs CKS ta VSS}] \
    [st::mos m2b nfet_01v8 4 1 {dn INN cs VSS}   2] \
    [st::mos m1b nfet_01v8 4 1 {dp INP cs VSS}   2] \
    [st::mos dr  nfet_01v8 4 1 {VSS VSS VSS VSS} 2] \
] {{cs} {dp} {VSS} {dn} {ta}} \
  {{CKS} {INP} {INN} {VSS}} \
  {INP INN} \
  {{{bottom INP} {bottom INN}} {{top dp} {top dn}}}

# ------------------------------------------------------------------------------
# Latch: xa's half, the tail switches, xb's mirror half
# ------------------------------------------------------------------------------

st::strip strongarm_latch [concat \
    [st::mos r1  pfet_01v8 0.42 0.15 {xa CKS VDD VDD}] \
    [st::mos r3  pfet_01v8 0.42 0.15 {dp CKS VDD VDD}] \
    [st::mos m5  pfet_01v8 1    0.5  {xa xb VDD VDD}] \
    [st::mos m3  nfet_01v8 1    0.5  {xa xb dp VSS}] \
    [st::mos ta1 nfet_01v8 0.5  0.15 {ta xa tb1 VSS}] \
    [st::mos tb1 nfet_01v8 0.5  0.15 {tb1 xb VSS VSS}] \
    [st::mos ta2 nfet_01v8 0.5  0.15 {tb2 xa VSS VSS}] \
    [st::mos tb2 nfet_01v8 0.5  0.15 {ta xb tb2 VSS}] \
    [st::mos m4  nfet_01v8 1    0.5  {xb xa dn VSS}] \
    [st::mos m6  pfet_01v8 1    0.5  {xb xa VDD VDD}] \
    [st::mos r4  pfet_01v8 0.42 0.15 {dn CKS VDD VDD}] \
    [st::mos r2  pfet_01v8 0.42 0.15 {xb CKS VDD VDD}] \
] {{xa xb} {dp dn} {ta} {tb1 tb2} {VDD} {VSS}} \
  {{xa} {CKS} {xb}} \
  {}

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

# drops: net, offset from the centre (um), strips; mirrored pairs at equal offsets
set drops {
    CKS  -1.3  {strongarm_pair strongarm_latch}
    ta    1.0  {strongarm_pair strongarm_latch}
    dp   -8.0  {strongarm_pair strongarm_latch}
    dn    8.0  {strongarm_pair strongarm_latch}
    xa  -13.0  {strongarm_latch strongarm_out}
    xb   13.0  {strongarm_latch strongarm_out}
    VSS -19.5  {strongarm_pair strongarm_latch strongarm_out}
    VDD  19.5  {strongarm_latch strongarm_out}
    OUT   5.0  {strongarm_out}
}
set spine [dict create]
foreach {net dx cells} $drops {
    set x [expr {round(100.0 * ($centre + $dx)) / 100.0}]
    dict set spine $net [list $x {*}[st::drop $net $x $at $cells]]
}

# the inputs: risers of one height right of the pair
set x [expr {$width + 0.8}]
foreach net {INP INN} {
    dict set spine $net [list $x {*}[st::riser $net $x $at strongarm_pair 0.0 3.0]]
    set x [expr {$x + 0.8}]
}
set width [expr {$x + 0.2}]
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
