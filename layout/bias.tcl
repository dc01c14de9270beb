# DEVICES
# A unit is two fingers round its own drain, so w is half the unit's width.
set mirror_unit {w 12 l 1}
set beta_unit   {w 5 l 1}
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
set beta_west {{- -} {vbp vbn_loop} {vbp vbn_loop}}
set beta_east {{vbp vbn_loop} {vbp vbn_loop} {- -}}

set gds_file build/layout/bias.gds

source layout/common.tcl

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# START
begin_cell bias

set top [channel 0 {vss source_b vbn_loop vbn start en_b en vbp vdd gate_supply
    ibias_sink ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp}]

# Centre of a device whose channel side lies clear of the tracks, dir 1 below them and -1 above.
proc tier_y {device parameters dir} {
    if {$dir > 0} {
        return [expr {-0.6 - [row_half_height $device $parameters]}]
    }
    return [expr {$::channel_top + 1.0 + [row_half_height $device $parameters]}]
}

# NMOS TIER
res xrs $rs 0 [expr {-1.0 - [dict get $rs l] / 2.0 - 2.95}]
set x [expr {[get xrs east] + 1.5}]

set half [row_half_width $nfet [concat $beta_unit nf 6]]
unit_row xbeta_w $nfet $beta_unit $beta_west [expr {$x + $half}] [tier_y $nfet [concat $beta_unit nf 6] 1]
set half [row_half_width $nfet [concat $beta_unit nf 2]]
unit_row xma $nfet $beta_unit {{vbn vbn}} [expr {[get xbeta_w east] + 0.6 + $half}] [tier_y $nfet [concat $beta_unit nf 2] 1] 1
set half [row_half_width $nfet [concat $beta_unit nf 6]]
unit_row xbeta_e $nfet $beta_unit $beta_east [expr {[get xma east] + 0.6 + $half}] [tier_y $nfet [concat $beta_unit nf 6] 1]

set x [get xbeta_e east]
foreach {name parameters side} [list xmsd $msd e xmsk $msk e xmoffn $moffn e xmoffs $moffs e] {
    set half [row_half_width $nfet $parameters 1.6]
    fet $name $nfet $parameters [expr {$x + 1.0 + $half}] [tier_y $nfet $parameters 1] $side
    set x [get $name east]
}

# en inverter, its supply rails drawn out to the east for their risers
lassign [kit_cell xinv sky130_fd_sc_hd__inv_1 [expr {$x + 2.0}] -5.0] inv_x inv_y
rect m1 [expr {$inv_x + 1.38}] [expr {$inv_y + 2.48}] [expr {$inv_x + 2.4}] [expr {$inv_y + 2.96}]
rect m1 [expr {$inv_x + 1.38}] [expr {$inv_y - 0.24}] [expr {$inv_x + 3.2}] [expr {$inv_y + 0.24}]
via [expr {$inv_x + 2.1}] [expr {$inv_y + 2.72}] 1 2
via [expr {$inv_x + 2.9}] $inv_y 1 2
pin_via [expr {$inv_x + 0.40}] [expr {$inv_y + 1.195}]
pin_via [expr {$inv_x + 0.935}] [expr {$inv_y + 1.9}]

# PMOS TIER
set parameters [concat $mirror_unit nf [expr {2 * [llength $mirror_pattern]}]]
unit_row xmirror $pfet $mirror_unit $mirror_pattern [row_half_width $pfet $parameters] [tier_y $pfet $parameters -1] 1 -1
set x [get xmirror east]
foreach {name parameters side} [list xmsu $msu e xmoffp $moffp e xmgate $mgate e] {
    set half [row_half_width $pfet $parameters 1.6]
    fet $name $pfet $parameters [expr {$x + 1.0 + $half}] [tier_y $pfet $parameters -1] $side source -1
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
attach_row xma vss
attach_row xbeta_e source_b
attach_fet xmsd {drain start gate vbn source vss}
attach_fet xmsk {drain vbp gate start source vss}
attach_fet xmoffn {drain vbn gate en_b source vss}
attach_fet xmoffs {drain start gate en_b source vss}
attach en [expr {$inv_x + 0.40}] [expr {$inv_y + 1.195}]
attach en_b [expr {$inv_x + 0.935}] [expr {$inv_y + 1.9}]
attach vdd [expr {$inv_x + 2.1}] [expr {$inv_y + 2.72}]
attach vss [expr {$inv_x + 2.9}] $inv_y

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
