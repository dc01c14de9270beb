# DEVICES
# A unit is two fingers round its own drain, so w is half the unit's width.
set top_unit    {w 12 l 1}
set bias_unit   {w 5 l 1}
set mirror_unit {w 2.5 l 1}
set input_unit  {w 2.5 l 0.5}
set replica {w 10 l 0.18 nf 4}
set wait    {w 4 l 0.15 nf 1}
set off     {w 2 l 0.15 nf 1}
set offset  {w 2 l 2 nf 1}
set release {w 3 l 1 nf 1}
set sense   {w 10 l 0.15 nf 1}
set switch  {w 1 l 0.15 nf 1}
set detload {w 1 l 8 nf 1}
set pcas    {w 2 l 2 nf 1}
set cas     {w 6 l 0.5 nf 2}
set rfilter {w 0.35 l 25.5}
set cfilter {w 6.8 l 6.8 nx 1 ny 1}
set cloop   {w 8.7 l 8.7 nx 1 ny 1}

set top_pattern    {{- -} {fold_plus vbp} {nbias vbp} {fold_minus vbp} {- -}}
set bias_pattern   {{- -} {nbias nbias} {vcasp nbias} {tail nbias} {- -}}
set mirror_pattern {{- -} {mirror mirror} {drive mirror} {- -}}
set input_pattern  {{fold_plus ibias_cs} {fold_minus setpoint} {fold_minus setpoint} {fold_plus ibias_cs}}

set gds_file build/layout/cs_bias.gds

source layout/common.tcl

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# START
begin_cell cs_bias

channel 0 {vss tail nbias mirror fold_plus fold_minus vcasp drive vbias ibias_cs setpoint xcs settle en en_b vbp vdd release_gate release_tail}

# NMOS TIER
# drain low-pass at the west end
res xrfilter $rfilter 0 [expr {-1.0 - [dict get $rfilter l] / 2.0 - 2.95}] 2
mim xcfilter $cfilter [expr {[get xrfilter east] + 3.5 + [mim_half_width $cfilter]}] \
    [expr {-3.5 - [mim_half_height $cfilter]}]
# loop capacitor on the replica's drain, west of the low-pass
mim xcloop $cloop [expr {[get xrfilter west] - 3.5 - [mim_half_width $cloop]}] \
    [expr {-3.5 - [mim_half_height $cloop]}]
set x [expr {[get xcfilter east] + 1.0}]

foreach {name unit pattern tie} [list xbias_row $bias_unit $bias_pattern 1 xinput_row $input_unit $input_pattern 0 \
        xmirror_row $mirror_unit $mirror_pattern 1] {
    set parameters [row_params $unit $pattern]
    unit_row $name $nfet $unit $pattern [expr {$x + 1.0 + [row_half_width $nfet $parameters]}] [tier_y $nfet $parameters 1] $tie
    set x [get $name east]
}
foreach {name parameters tie} [list xreplica $replica source xwait $wait none xoff $off source xoffset $offset source xsense $sense source xswitch $switch none xrelease $release source] {
    ringed_fet $name $nfet $parameters [expr {$x + 1.0 + [row_half_width $nfet $parameters 1.6]}] [tier_y $nfet $parameters 1] e $tie
    set x [get $name east]
}

# en inverter
set inverter_points [inverter xinv [expr {$x + 2.0}] -5.0]

# PMOS TIER
# the cascodes on either side of the folded branches' sources
set parameters [row_params $top_unit $top_pattern]
set half [row_half_width $pfet $parameters]
ringed_fet xcasplus $pfet $cas [expr {[get xcfilter east] + 1.0 + [row_half_width $pfet $cas 1.6]}] [tier_y $pfet $cas -1] w body -1
unit_row xtop_row $pfet $top_unit $top_pattern [expr {[get xcasplus east] + 1.5 + $half}] [tier_y $pfet $parameters -1] 1 -1
ringed_fet xcasminus $pfet $cas [expr {[get xtop_row east] + 1.5 + [row_half_width $pfet $cas 1.6]}] [tier_y $pfet $cas -1] e body -1
ringed_fet xpcas $pfet $pcas [expr {[get xcasminus east] + 1.5 + [row_half_width $pfet $pcas 1.6]}] [tier_y $pfet $pcas -1] e source -1
ringed_fet xdetload $pfet $detload [expr {[get xpcas east] + 1.5 + [row_half_width $pfet $detload 1.6]}] [tier_y $pfet $detload -1] e source -1

# CHANNEL
# filter stripes: xcs into the first, the second out to setpoint, joined at their lower ends
set pad [res_via xrfilter top 2 0]
attach xcs {*}$pad
set pad [res_via xrfilter top 2 1]
attach setpoint {*}$pad
set low_a [res_via xrfilter bottom 2 0]
set low_b [res_via xrfilter bottom 2 1]
rect m2 [lindex $low_a 0] [expr {[lindex $low_a 1] - 0.3}] [lindex $low_b 0] [expr {[lindex $low_a 1] + 0.3}]

# MIM wiring: top plate from the bar's east end to top_net, bottom plate from a tab on its west side to vss
proc wire_mim {name top_net} {
    set bar_x [expr {[lindex [get $name bar] 2] - 0.6}]
    via $bar_x [middle $name bar y] 2 4 0.32 0.5
    attach $top_net $bar_x [middle $name bar y]
    set plate [get $name plate]
    set tab_x [expr {[lindex $plate 0] - 1.2}]
    set tab_y [expr {[lindex $plate 3] - 1.0}]
    rect m3 [expr {$tab_x - 0.4}] [expr {$tab_y - 0.4}] [lindex $plate 0] [expr {$tab_y + 0.4}]
    via $tab_x $tab_y 2 3
    attach vss $tab_x $tab_y
}
wire_mim xcfilter setpoint
wire_mim xcloop ibias_cs

attach_row xbias_row vss
attach_row xinput_row tail
attach_row xmirror_row vss
attach_fet xreplica {drain ibias_cs gate vbias source vss}
attach_fet xwait {drain ibias_cs gate settle source vbias}
attach_fet xoff {drain vbias gate en_b source vss}
attach_fet xoffset {drain setpoint gate nbias source vss}
attach_fet xsense {drain release_gate gate ibias_cs source vss}
attach_fet xswitch {drain vbias gate release_gate source release_tail}
attach_fet xrelease {drain release_tail gate nbias source vss}
foreach net {en en_b vdd vss} {x y} $inverter_points {
    attach $net $x $y
}

attach_row xtop_row vdd
attach_fet xcasplus {drain mirror gate vcasp source fold_plus body vdd}
attach_fet xcasminus {drain drive gate vcasp source fold_minus body vdd}
attach_fet xpcas {drain vcasp gate vcasp source vdd}
attach_fet xdetload {drain release_gate gate vbp source vdd}
draw_tracks

# PORTS
foreach net {en settle ibias_cs xcs drive vbias vbp vdd vss} {
    pin $net m3 [expr {[tcl::mathfunc::min {*}$::track_span($net)] - 0.1}] $::track($net)
}

# OUTPUT
write_cell $gds_file
