# DEVICES
# A unit is two fingers round its own drain. A mirror unit of W 24 is two fingers of 12.
set mirror_unit {w 12 l 1}
set beta_unit   {w 10 l 1}
set ma    {w 10 l 1 nf 1}
set msd   {w 8 l 1 nf 1}
set msk   {w 1 l 1 nf 1}
set moffn {w 2 l 0.15 nf 1}
set moffs {w 1 l 0.15 nf 1}
set msu   {w 0.42 l 20 nf 1}
set moffp {w 2 l 0.15 nf 1}
set mgate {w 10 l 0.15 nf 4}
set rs    {w 1.41 l 24.5}

# Mirror units from west to east, with the pair of the beta multiplier in the middle
set mirror_pattern {}
foreach {drain count} {- 1 ibias_sink 5 ibias_bufp 5 vbn 1 vbp 1 ibias_cs 2 ibias_bufn 5 ibias_det 1 ibias_cmp 1 - 1} {
    for {set i 0} {$i < $count} {incr i} {
        lappend mirror_pattern [list $drain [expr {$drain eq "-" ? "-" : "vbp"}]]
    }
}
set beta_west {{- -} {vbp vbn_loop}}
set beta_east {{vbp vbn_loop} {- -}}

set gds_file build/layout/bias.gds

source layout/common.tcl

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# START
begin_cell bias

channel 0 {start vss source_b vbn_loop vbn en_b en vbp vdd gate_supply
    ibias_sink ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp}

# PMOS TIER
set parameters [row_params $mirror_unit $mirror_pattern]
unit_row xmirror $pfet $mirror_unit $mirror_pattern [row_half_width $pfet $parameters] [tier_y $pfet $parameters -1] 1 -1
set x [get xmirror east]
foreach {name parameters side} [list xmoffp $moffp e xmgate $mgate e] {
    set half [row_half_width $pfet $parameters 1.6]
    ringed_fet $name $pfet $parameters [expr {$x + 1.0 + $half}] [tier_y $pfet $parameters -1] $side source -1
    set x [get $name east]
}

# NMOS TIER
res xrs $rs 0 [expr {-1.0 - [dict get $rs l] / 2.0 - 2.95}]

# beta multiplier: D B B | A | B B D, where each B is one finger of Mb
set parameters [row_params $beta_unit $beta_west]
set half [row_half_width $nfet $parameters]
unit_row xbeta_w $nfet $beta_unit $beta_west [expr {[get xrs east] + 1.5 + $half}] [tier_y $nfet $parameters 1]
ringed_fet xma $nfet $ma [expr {[get xbeta_w east] + 1.0 + [row_half_width $nfet $ma 1.6]}] [tier_y $nfet $ma 1] e
unit_row xbeta_e $nfet $beta_unit $beta_east [expr {[get xma east] + 1.0 + $half}] [tier_y $nfet $parameters 1]

ringed_fet xmoffn $nfet $moffn [expr {[get xbeta_e east] + 1.0 + [row_half_width $nfet $moffn 1.6]}] [tier_y $nfet $moffn 1] e
set inverter_points [inverter xinv [expr {[get xmoffn east] + 2.0}] -5.0]

# START-UP
# The pull-up charges start with well under a microamp, so every femtofarad on start delays the
# bias's start by a few nanoseconds at ss_cold. The pull-up sits in this tier beside the devices on
# start, which keeps start off the upper tier's risers.
set x [expr {[lindex $inverter_points 6] + 1.0}]
ringed_fet xmsu $pfet $msu [expr {$x + 1.0 + [row_half_width $pfet $msu 1.6]}] [tier_y $pfet $msu 1] e
set x [get xmsu east]
foreach {name parameters} [list xmsd $msd xmsk $msk xmoffs $moffs] {
    set half [row_half_width $nfet $parameters 1.6]
    ringed_fet $name $nfet $parameters [expr {$x + 1.0 + $half}] [tier_y $nfet $parameters 1] e
    set x [get $name east]
}

# CHANNEL
set pad [res_via xrs top 2]
attach source_b {*}$pad
set pad [res_via xrs bottom 2]
set x [expr {[get xrs east] + 0.6}]
rect m2 [lindex $pad 0] [expr {[lindex $pad 1] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $pad 1] + 0.3}]
attach vss $x [lindex $pad 1]

attach_row xbeta_w source_b
attach_fet xma {drain vbn gate vbn source vss}
attach_row xbeta_e source_b
attach_fet xmsd {drain start gate vbn source vss}
attach_fet xmsk {drain vbp gate start source vss}
attach_fet xmoffn {drain vbn gate en_b source vss}
attach_fet xmoffs {drain start gate en_b source vss}
foreach net {en en_b vdd vss} {x y} $inverter_points {
    attach $net $x $y
}

attach_row xmirror vdd
attach_fet xmsu {drain start gate en_b source vdd}
attach_fet xmoffp {drain vbp gate en source vdd}
attach_fet xmgate {drain gate_supply gate en_b source vdd}
draw_tracks

# PORTS
foreach net {en vbn vbn_loop vbp ibias_sink ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp gate_supply vdd vss} {
    pin $net m3 [expr {[tcl::mathfunc::min {*}$::track_span($net)] - 0.1}] $::track($net)
}

# OUTPUT
write_cell $gds_file
