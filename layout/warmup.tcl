# ==============================================================================
# warmup: VDD warm-up detector, divider over comparator
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here strip.tcl]
set out [file join [file dirname $here] build layout warmup]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
drc off

# ------------------------------------------------------------------------------
# Resistors: the divider's 15 units in one row, dummies at both ends, then the
# bias and clamp resistors; each 0.35 x 100 um unit two snaked segments, drawn
# 51.975 um long so that the extraction gives 100 um
# ------------------------------------------------------------------------------

proc unit {name a b} { return [st::res $name res_high_po_0p35 51.975 2 [list $a $b]] }

set chain {VDD ntop nt1 ntap nm1 nm2 nm3 nclmp nb1 nb2 nb3 nb4 nb5 nb6 nb7 VSS}
set names {rx rt1 rt2 rm1 rm2 rm3 rm4 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8}
set units [unit dl VSS VSS]
foreach name $names a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
    lappend units {*}[unit $name $a $b]
}
lappend units {*}[unit dr VSS VSS]

st::strip warmup_res [concat $units \
    [st::res rbi res_high_po_0p35 50 16 {VDD nbias}] \
    [st::res rk  res_high_po_0p35 50 10 {nkr nckh}] \
] {} \
  {{ntop ntap nm2 nclmp nb2 nb4 nb6 nbias} {nt1 nm1 nm3 nb1 nb3 nb5 nb7 nkr nckh} {VDD} {VSS}} \
  {}

# ------------------------------------------------------------------------------
# Comparator: bias, first stage with its pair ABBA between dummies, second stage,
# supply-low clamp and output chain
# ------------------------------------------------------------------------------

proc inv {name y a wn wp} { return [st::inv $name $y $a VDD VSS $wn $wp pfet_01v8_lvt 0.5] }

st::strip warmup_cmp [concat \
    [st::mos mph pfet_01v8 1 0.15 {ntop WARM VDD VDD}] \
    [st::mos mnb nfet_01v8 2 4    {nbias nbias VSS VSS}] \
    [st::mos mnt nfet_01v8 2 4    {ntail nbias VSS VSS}] \
    [st::mos dl  nfet_01v8 2 4    {VSS VSS VSS VSS}] \
    [st::mos m1a nfet_01v8 2 4    {nd1 ntap ntail VSS}] \
    [st::mos m2a nfet_01v8 2 4    {nd2 VREF ntail VSS}] \
    [st::mos m2b nfet_01v8 2 4    {nd2 VREF ntail VSS}] \
    [st::mos m1b nfet_01v8 2 4    {nd1 ntap ntail VSS}] \
    [st::mos dr  nfet_01v8 2 4    {VSS VSS VSS VSS}] \
    [st::mos mp3 pfet_01v8_lvt 8 2    {nd2 nd2 VDD VDD}] \
    [st::mos mp4 pfet_01v8_lvt 8 2    {nd1 nd2 VDD VDD}] \
    [st::mos mp5 pfet_01v8_lvt 2 0.5  {nstg nd1 nps VDD}] \
    [st::mos mpg pfet_01v8     2 0.15 {nps nckb VDD VDD}] \
    [st::mos mns nfet_01v8     2 4    {nstg nbias VSS VSS}] \
    [st::mos mnc nfet_01v8     1 0.15 {nstg nckb VSS VSS}] \
    [st::mos mnd nfet_01v8     4 1    {nckh nclmp VSS VSS}] \
    [st::mos mpk pfet_01v8_lvt 1 0.35 {nkr nw2 VDD VDD}] \
    [inv i4 nckn nckh 1    0.42] \
    [inv i5 nckb nckn 0.42 1] \
    [inv i1 nw1  nstg 0.42 1] \
    [inv i2 nw2  nw1  1    0.42] \
    [inv i3 WARM nw2  0.65 2] \
] {{VSS} {VDD} {nbias} {ntail} {nd1} {nd2} {nps} {nstg} {ntop} {nckh} {nkr} {nckn} {nckb} {nw1} {nw2} {WARM}} \
  {{nbias} {ntap} {VREF} {nd2} {nd1} {nckb} {WARM} {nclmp} {nw2} {nckh} {nckn} {nstg} {nw1} {VSS}} \
  {VREF WARM}

# ------------------------------------------------------------------------------
# Cell: comparator below, resistors above; metal4 drops join them
# ------------------------------------------------------------------------------

cellname create warmup
load warmup
lassign [st::stack {warmup_cmp 0 warmup_res 1.0}] at height width

# drops: net, x (um), strips
set drops {
    VSS    20.0 {warmup_res warmup_cmp}
    ntop   24.5 {warmup_res warmup_cmp}
    ntap   31.5 {warmup_res warmup_cmp}
    nclmp  45.5 {warmup_res warmup_cmp}
    VDD    55.0 {warmup_res warmup_cmp}
    nbias  90.9 {warmup_res warmup_cmp}
    nkr    93.6 {warmup_res warmup_cmp}
    nckh  101.0 {warmup_res warmup_cmp}
}
set spine [dict create]
foreach {net x cells} $drops {
    dict set spine $net [list $x {*}[st::drop $net $x $at $cells]]
}

# VREF and WARM: risers right of the comparator
set x [expr {$width + 0.8}]
foreach net {VREF WARM} {
    dict set spine $net [list $x {*}[st::riser $net $x $at warmup_cmp]]
    set x [expr {$x + 0.8}]
}
set width [expr {$x + 0.2}]

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

set i 0
foreach net {VDD VSS VREF WARM} {
    lassign [dict get $spine $net] rx lo hi
    st::port_m4 $net [incr i] $rx [expr {$hi - 0.3}]
}
puts [format "warmup: %.1f x %.1f um" $width $height]
writeall force
gds write [file join .. warmup.gds]
quit -noprompt
