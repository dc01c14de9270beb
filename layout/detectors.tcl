# DEVICES
# A transistor's w is one finger, so its width in the schematic is w times nf.
set follower_n {w 8 l 0.75 nf 4}
set follower_p {w 8 l 0.75 nf 6}
set sink       {w 8 l 16 nf 1}
set source_p   {w 8 l 8 nf 2}
set master     {w 4 l 8 nf 1}
set feed       {w 4 l 8 nf 2}
set master_p   {w 8 l 4 nf 2}

# res_high_po of width 0.35; each averaging resistor is two stripes of 30 um in series
set bias_n     {w 0.35 l 20}
set bias_p     {w 0.35 l 10}
set filter_n   {w 0.35 l 25}
set filter_p   {w 0.35 l 44}
set average    {w 0.35 l 30}

# single MIM units, as in the schematic
set couple_n   {w 20 l 20 nx 1 ny 1}
set couple_p   {w 28 l 28 nx 1 ny 1}
set hold_n     {w 17.2 l 17.2 nx 1 ny 1}
set hold_p     {w 12.7 l 12.7 nx 1 ny 1}
set smooth_n   {w 10 l 10 nx 1 ny 1}
set smooth_p   {w 7.6 l 7.6 nx 1 ny 1}

set gds_file build/layout/detectors.gds

source layout/common.tcl

# Places a MIM unit with the top of its metal 4 bar at y.
proc mim_below {name parameters x y} {
    mim $name $parameters $x [expr {$y - 1.6 - [mim_half_height $parameters]}]
}

proc stand_below {name device parameters x y side} {
    fet $name $device $parameters $x [expr {$y - [fet_half_height $parameters $device]}] $side
}

begin_cell detectors

# vdd bus over the coupling capacitors, and the risers beside them
set y_vdd_top 1.5
set x_vdd_riser 15.0

# WEST DETECTOR
# The west half is drawn for outp and then copied, mirrored, for outn. The NMOS chain (couple_n,
# follower, hold, sink, filter) is the inner column, the PMOS chain the outer one.
set x_n -27.0
set x_p -59.4

# coupling capacitors, bars level at the top
mim_below xcouplen $couple_n $x_n 0
mim_below xcouplep $couple_p $x_p 0
rect m4 [get xcouplep bar 2] [get xcouplep bar 1] [get xcouplen bar 0] [get xcouplep bar 3]

# NMOS follower in its isolated p-well, body and source on the hold node
set x_follower_n -24.0
set well_margin 2.0
set y_well_top [expr {[get xcouplen plate 1] - 2.5}]
stand_below xfollown nfet_01v8 $follower_n $x_follower_n [expr {$y_well_top - $well_margin}] w
tie xfollown source
set well [list [expr {[get xfollown west] - $well_margin}] [expr {[get xfollown bottom] - $well_margin}] \
    [expr {[get xfollown east] + $well_margin}] $y_well_top]
deep_well {*}$well
lassign [get xfollown gate] x y
wire m3 0.5 [list $x $y $x [expr {[get xcouplen plate 1] + 0.5}]]

# gate bias from vdd, beside the well
res xbiasn $bias_n -36.5 [expr {[get xcouplen plate 1] - 2.9 - [dict get $bias_n l] / 2.0 - 1.0}]
set pad [res_via xbiasn top 3]
wire m3 0.5 [list {*}$pad [lindex $pad 0] [expr {[get xcouplen plate 1] + 0.5}]]

# PMOS follower, its well on the hold node
stand_below xfollowp pfet_01v8 $follower_p -52.0 [expr {[get xcouplep plate 1] - 2.0}] w
tie xfollowp source
lassign [get xfollowp gate] x y
wire m3 0.5 [list $x $y $x [expr {[get xcouplep plate 1] + 0.5}]]
res xbiasp $bias_p -62.0 [expr {[get xcouplep plate 1] - 2.0 - [dict get $bias_p l] / 2.0 - 1.0}]
set pad [res_via xbiasp top 3]
wire m3 0.5 [list {*}$pad [lindex $pad 0] [expr {[get xcouplep plate 1] + 0.5}]]

# hold capacitors under the followers, sources down into their bottom plates
mim_below xholdn $hold_n $x_follower_n [expr {[lindex $well 1] - 0.4 - 1.5}]
mim_below xholdp $hold_p [get xfollowp cx] [expr {[get xfollowp bottom] - 1.5}]
foreach follower {xfollown xfollowp} hold {xholdn xholdp} {
    set x [get $follower cx]
    set point [point $follower source $x]
    wire m3 0.6 [list {*}$point $x [expr {[get $hold plate 3] - 0.5}]]
}

# sink and source under the hold capacitors, drains up into the plates
stand_below xsinkn nfet_01v8 $sink $x_follower_n [expr {[get xholdn plate 1] - 2.0}] e
tie xsinkn source
stand_below xsourcep pfet_01v8 $source_p [get xfollowp cx] [expr {[get xholdp plate 1] - 2.0}] e
tie xsourcep source
foreach name {xsinkn xsourcep} hold {xholdn xholdp} {
    set x [get $name cx]
    set point [point $name drain $x]
    wire m3 0.6 [list {*}$point $x [expr {[get $hold plate 1] + 0.5}]]
}

# FILTERS
res xfilterrn $filter_n -36.5 [expr {[get xbiasn south] - 1.5 - [dict get $filter_n l] / 2.0 - 2.945}]
set pad [res_via xfilterrn top 3]
wire m3 0.5 [list {*}$pad [expr {[get xholdn plate 0] + 0.5}] [lindex $pad 1]]
mim_below xfiltercn $smooth_n $x_follower_n [expr {[get xsinkn bottom] - 1.5}]
set pad [res_via xfilterrn bottom 3]
set y_peak [expr {[get xfiltercn plate 3] - 1.0}]
wire m3 0.5 [list {*}$pad [lindex $pad 0] $y_peak [expr {[get xfiltercn plate 0] + 0.5}] $y_peak]

res xfilterrp $filter_p -65.0 [expr {[get xholdp plate 3] - 3.0 - [dict get $filter_p l] / 2.0}]
set pad [res_via xfilterrp top 3]
wire m3 0.5 [list {*}$pad [expr {[get xholdp plate 0] + 0.5}] [lindex $pad 1]]
mim_below xfiltercp $smooth_p [get xfollowp cx] [expr {[get xsourcep bottom] - 1.5}]
set pad [res_via xfilterrp bottom 3]
set y_trough [lindex $pad 1]
wire m3 0.5 [list {*}$pad -3.0 $y_trough]
wire m3 0.5 [list [get xfiltercp cx] $y_trough [get xfiltercp cx] [expr {[get xfiltercp plate 1] + 0.5}]]

# peak from its filter capacitor toward the averaging resistors
set y_peak_out [middle xfiltercn plate y]
wire m3 0.5 [list [expr {[get xfiltercn plate 2] - 0.5}] $y_peak_out -1.3 $y_peak_out]

# VSS
# Top plates of the hold and filter capacitors, the PMOS follower's drain and its gate resistor
set y_hub [expr {[get xholdp bar 1] + 0.5}]
set pad [res_via xbiasp bottom 4]
wire m4 0.6 [list {*}$pad [lindex $pad 0] $y_hub [get xholdp bar 0] $y_hub]
set x [expr {[get xfollowp drain 0] + 0.5}]
set point [point xfollowp drain $x]
wire m3 0.5 [list {*}$point $x $y_hub]
via $x $y_hub 3 4
wire m4 0.6 [list [get xholdn bar 0] [middle xholdn bar y] [get xholdn bar 0] $y_hub [get xholdp bar 2] $y_hub]
set x [expr {[get xsinkn source 0] + 1.0}]
via $x [middle xsinkn source y] 2 4 0.32 0.5
wire m4 0.6 [list $x [middle xsinkn source y] $x [middle xfiltercn bar y]]
set y [middle xfiltercp bar y]
set x [expr {[get xfiltercn bar 0] + 0.5}]
wire m4 0.6 [list [get xfiltercp bar 2] $y $x $y $x [middle xfiltercn bar y]]
# in metal 3, under the pbias bus
set x_vss_west [expr {[get xholdp bar 2] + 0.8}]
via $x_vss_west $y_hub 3 4
via $x_vss_west $y 3 4
wire m3 0.5 [list $x_vss_west $y_hub $x_vss_west $y]


# VDD
# follower drain, the well's ring and the gate resistor, up a riser beside the coupling capacitor
set y [middle xfollown drain y]
rect m2 [get xfollown drain 2] [expr {$y - 0.4}] [expr {-$x_vdd_riser + 0.3}] [expr {$y + 0.4}]
rect via1 [expr {[lindex $well 2] - 0.13}] [expr {$y - 0.3}] [expr {[lindex $well 2] + 0.13}] [expr {$y + 0.3}]
set pad [res_via xbiasn bottom 2]
wire m2 0.6 [list {*}$pad [lindex $pad 0] $y [get xfollown drain 0] $y]
via -$x_vdd_riser $y 2 3 0.32 0.5
wire m3 0.6 [list -$x_vdd_riser $y -$x_vdd_riser $y_vdd_top]
via -$x_vdd_riser $y_vdd_top 3 4

# PMOS source's vdd down to the bottom bus, in metal 2 below the filter capacitor
set y_vdd_bottom [expr {$y_trough - 4.0}]
set x [expr {[get xsourcep source 0] - 1.0}]
rect m2 [expr {$x - 0.3}] $y_vdd_bottom [get xsourcep source 0] [get xsourcep source 3]
via $x $y_vdd_bottom 2 4 0.5 0.5

# outer riser joining the two vdd buses
set x_outer [expr {[get xcouplep bar 0] - 1.5}]
via $x_outer $y_vdd_top 3 4
via $x_outer $y_vdd_bottom 3 4
wire m3 0.8 [list $x_outer $y_vdd_top $x_outer $y_vdd_bottom]

# bias gates, level with the devices, raised to metal 4
lassign [get xsinkn gate] x y_ibias
via $x $y_ibias 3 4
lassign [get xsourcep gate] x y_pbias
via $x $y_pbias 3 4

# EAST DETECTOR
mirror_copy

# BIAS
# the PMOS master under the vdd bus, the feed under it, and the four NMOS units in two rows
set y_rows [expr {[middle xholdn bar y] - 0.4}]
stand xmaster3 nfet_01v8 $master [expr {-0.5 - [fet_half_width $master]}] $y_rows e
stand xmaster4 nfet_01v8 $master [expr {0.5 + [fet_half_width $master]}] $y_rows w
stand xmaster1 nfet_01v8 $master [get xmaster3 cx] [expr {[get xmaster3 top] + 1.5}] e
stand xmaster2 nfet_01v8 $master [get xmaster4 cx] [expr {[get xmaster3 top] + 1.5}] w
stand xfeed nfet_01v8 $feed 0 [expr {[get xmaster1 top] + 1.5}] w
stand xmasterp pfet_01v8 $master_p 0 [expr {[get xfeed top] + 1.5}] w
foreach name {xmaster1 xmaster2 xmaster3 xmaster4 xfeed} {
    tie $name source
}
tie xmasterp drain

# vss: sources of each row out to x = +-11 and down to the row on the vss bus
set x_vss_center 11.0
foreach pair {{xmaster3 xmaster4} {xmaster1 xmaster2}} {
    lassign $pair west east
    rect m2 -$x_vss_center [get $west source 1] $x_vss_center [get $west source 3]
}
rect m2 -$x_vss_center [get xfeed source 1] $x_vss_center [get xfeed source 3]
foreach x [list -$x_vss_center $x_vss_center] {
    via $x [middle xfeed source y] 2 3 0.32 0.5
    via $x [middle xmaster1 source y] 2 3 0.32 0.5
    via $x [middle xmaster3 source y] 2 4 0.32 0.5
    wire m3 0.5 [list $x [middle xfeed source y] $x [middle xmaster3 source y]]
}
set y_vss [middle xholdn bar y]
wire m4 0.6 [list [get xholdn bar 2] $y_vss [expr {-[get xholdn bar 2]}] $y_vss]
pin vss m4 0 $y_vss

# ibias: the units' gates in two columns, their drains, the feed's gate, down to the sinks' bus
foreach west {xmaster1 xmaster3} east {xmaster2 xmaster4} {
    foreach name [list $west $east] {
        lassign [get $name gate] x y
        set x_drain [expr {$x < 0 ? [get $name drain 2] - 0.5 : [get $name drain 0] + 0.5}]
        set point [point $name drain $x_drain]
        wire m3 0.5 [list {*}$point $x [lindex $point 1]]
    }
}
lassign [get xfeed gate] x_feed y_feed
foreach name {xmaster1 xmaster2} {
    lassign [get $name gate] x y
    set top [expr {$x < 0 ? $y_feed : [middle $name drain y]}]
    wire m3 0.5 [list $x $top $x $y_ibias]
    via $x $y_ibias 3 4
}
wire m3 0.5 [list $x_feed $y_feed [lindex [get xmaster1 gate] 0] $y_feed]
pin ibias m4 0 $y_ibias

# pbias: the PMOS diode, the feed's drain, down the west side to the sources' bus
lassign [get xmasterp gate] x y
set point [point xmasterp source [expr {[get xmasterp source 0] + 0.5}]]
wire m3 0.5 [list $x $y $x [lindex $point 1] {*}$point]
set x 3.0
join_points [point xfeed drain $x] [point xmasterp source $x]
set x_pbias -12.8
rect m2 [expr {$x_pbias - 0.3}] [get xfeed drain 1] [get xfeed drain 0] [get xfeed drain 3]
via $x_pbias [middle xfeed drain y] 2 3 0.32 0.5
wire m3 0.5 [list $x_pbias [middle xfeed drain y] $x_pbias $y_pbias]
via $x_pbias $y_pbias 3 4

# vdd: the PMOS diode's source up to the bus
set x 2.0
set point [point xmasterp drain $x]
wire m3 0.5 [list {*}$point $x $y_vdd_top]
via $x $y_vdd_top 3 4

# AVERAGES
# Stripes from west to east, each pair in series at the top: trough_p and peak_p into their
# averages, then the mirror for trough_n and peak_n. avgp takes peak_p and trough_n, avgn the others.
res xaverage $average 0 [expr {$y_ibias - 2.0 - 18.25}] 8
set stripes [get xaverage stripes]
foreach first {0 2 4 6} {
    set x1 [lindex $stripes $first]
    set x2 [lindex $stripes [expr {$first + 1}]]
    rect m1 [expr {$x1 - 0.125}] [expr {[get xaverage top] - 0.5}] [expr {$x2 + 0.125}] [expr {[get xaverage top] + 0.5}]
}
set bottom [get xaverage bottom]
foreach stripe {0 2 5 7} {
    res_via xaverage bottom 3 $stripe
}
foreach side {-1 1} {
    set x [expr {$side * [lindex $stripes 7]}]
    wire m3 0.4 [list [expr {$side * 3.0}] $y_trough $x $y_trough $x $bottom]
    set x [expr {$side * [lindex $stripes 5]}]
    wire m3 0.4 [list [expr {$side * 1.3}] $y_peak_out $x $y_peak_out $x $bottom]
}
set y_out [expr {$bottom - 1.8}]
foreach stripe {3 6} {
    set pad [res_via xaverage bottom 2 $stripe]
    wire m2 0.4 [list {*}$pad [lindex $pad 0] $y_out]
}
wire m2 0.4 [list [lindex $stripes 3] $y_out [lindex $stripes 6] $y_out]
foreach stripe {1 4} {
    set pad [res_via xaverage bottom 3 $stripe]
    wire m3 0.4 [list {*}$pad [lindex $pad 0] $y_out]
}
wire m3 0.4 [list [lindex $stripes 1] $y_out [lindex $stripes 4] $y_out]
pin average_p m2 [lindex $stripes 6] $y_out
pin average_n m3 [lindex $stripes 1] $y_out

# SHARED BUSES
set x_west [expr {$x_outer - 0.4}]
wire m4 0.6 [list $x_west $y_vdd_top [expr {-$x_west}] $y_vdd_top]
wire m4 0.6 [list $x_west $y_vdd_bottom [expr {-$x_west}] $y_vdd_bottom]
wire m4 0.5 [list [lindex [get xsourcep gate] 0] $y_pbias [expr {-[lindex [get xsourcep gate] 0]}] $y_pbias]
wire m4 0.5 [list [lindex [get xsinkn gate] 0] $y_ibias [expr {-[lindex [get xsinkn gate] 0]}] $y_ibias]
pin outp m4 [get xcouplen bar 0] [middle xcouplen bar y]
pin outn m4 [expr {-[get xcouplen bar 0]}] [middle xcouplen bar y]
pin vdd m4 0 $y_vdd_top

# OUTPUT
write_cell $gds_file
