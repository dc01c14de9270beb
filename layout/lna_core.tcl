# DEVICES
# A transistor's w is one finger, so its width in the schematic is w times nf.
set m1    {w 11 l 0.18 nf 20}
set m3    {w 10 l 0.35 nf 18}
set m1r   {w 10 l 0.18 nf 1}
set m3d   {w 8.18 l 0.35 nf 1}
set m2    {w 10 l 0.18 nf 36}

# res_high_po of width 0.69, 1.41, 2.85 or 5.73
set load  {w 2.85 l 7.7}
set rdeg  {w 5.73 l 2.82}
set rdegd {w 0.69 l 9.79}
set rr    {w 0.69 l 23.68}
set rtop  {w 0.69 l 7.0}
set rb    {w 1.41 l 4.56}

# MIM arrays of nx by ny units, each at most 30 by 30 (a Cn of nx 0 is left out)
set cbyp1 {w 29 l 29 nx 3 ny 2}
set cbyp3 {w 29 l 29 nx 1 ny 1}
set cc    {w 29 l 29 nx 2 ny 2}
set cn    {w 5 l 5 nx 1 ny 1}

# Load units from left to right: A of R1 (xcg), B of R2 (xcs), D a dummy tied to vdd
set load_pattern {D A B B A D}

set gds_file build/layout/lna_core.gds

source layout/common.tcl

# START
begin_cell lna_core

# CG GROUP
transistor xm1 nfet_01v8 $m1 0 0 w
set x_cg [get xm1 cx]
transistor xm3 nfet_01v8 $m3 $x_cg [expr {-[transistor_half_height $m1] - [transistor_half_height $m3] - 0.6}] w
res xrdeg $rdeg $x_cg [expr {[get xm3 bottom] - 1.2 - [dict get $rdeg l] / 2.0 - 2.1}]

# rfin between the CG source and the sink drain
set rfin_band [list [expr {min([get xm1 source 0], [get xm3 drain 0])}] [get xm3 drain 1] \
    [expr {max([get xm1 source 2], [get xm3 drain 2])}] [get xm1 source 3]]
rect m2 {*}$rfin_band
set rfin_y [expr {([lindex $rfin_band 1] + [lindex $rfin_band 3]) / 2.0}]
via [middle xm3 drain x] $rfin_y 2 3 [expr {[lindex $rfin_band 2] - [lindex $rfin_band 0] - 0.5}] 1.6

# source3 into the degeneration resistor
set pad [res_via xrdeg top 2]
rect m2 [expr {[lindex $pad 0] - 0.5}] [lindex $pad 1] [expr {[lindex $pad 0] + 0.5}] [get xm3 source 3]

# vss ties of both stages, down the gap between the CG column and the coupling capacitor
set vss_left [expr {max([get xm1 tap 2], [get xm3 tap 2], [lindex $rfin_band 2]) + 0.3}]
set vss_right [expr {$vss_left + 0.7}]
foreach name {xm1 xm3} {
    rect m2 [get $name tap 0] [middle $name tap y] $vss_right [expr {[middle $name tap y] + 0.8}]
}

# CS GROUP
transistor xm2 nfet_01v8 $m2 [expr {max([get xm1 east], [get xm3 east], $vss_right) + 0.4 + [transistor_half_width $m2]}] 0 e 4
rect m2 $vss_left [get xm2 source 1] [get xm2 tap 2] [get xm2 tap 3]
rect m2 [get xm2 tap 2] [get xm2 source 1] [get xm2 tap 0] [get xm2 tap 3]
rect m2 [get xm2 tap 2] [get xm2 source 1] [get xm2 source 0] [get xm2 source 3]

# coupling capacitor below M2, clear of the vss tie
# Its bottom plates are on rfin, so that their capacitance to the substrate loads the 50 ohm source
# rather than the CS gate.
set cc_left [expr {$vss_right + 1.8}]
set cc_top [expr {[get xm2 bottom] - 3.6}]
mim xcc $cc [expr {$cc_left + [mim_half_width $cc]}] [expr {$cc_top - [mim_half_height $cc]}]

# rfin on metal 3 from the band into the bottom plate
set rfin_x [expr {[lindex [get xcc plate] 0] + 1.5}]
wire m3 1.6 [list $x_cg $rfin_y $rfin_x $rfin_y $rfin_x [get xcc plate 3]]

# CS gate: M2's gate stack down to the coupling capacitor's top plates
lassign [get xm2 gate] g2_x g2_y
wire m4 2.0 [list $g2_x $g2_y $g2_x [middle xcc bar y]]

# gate resistor beside the gate stack, fed from outside at its lower pad
res xrb $rb [expr {$g2_x + 2.0 + 1.5}] [expr {$g2_y - 1.0}]
set pad [res_via xrb top 3]
set cn_drawn [expr {[dict get $cn nx] > 0}]
if {$cn_drawn} {
    mim xcn $cn [expr {$g2_x + 2.0 + [mim_half_width $cn]}] [expr {[lindex $pad 1] + 2.5 + [dict get $cn l] / 2.0}]
    rect m3 [expr {$g2_x - 0.3}] [expr {$g2_y - 0.4}] [expr {[lindex [get xcn plate] 0] + 0.5}] [expr {$g2_y + 0.4}]
    wire m3 0.8 [list [lindex $pad 0] [lindex $pad 1] [lindex $pad 0] [lindex [get xcn plate] 1]]
    rect m3 [expr {$g2_x - 0.3}] [expr {$g2_y - 0.4}] [expr {$g2_x + 0.3}] [lindex [get xcn plate] 1]
    wire m3 0.8 [list $g2_x [lindex [get xcn plate] 1] [lindex [get xcn plate] 0] [lindex [get xcn plate] 1]]
} else {
    set stack_half [expr {max(0.6, [dict get $m2 w] - 1.0) / 2.0 - 0.4}]
    set join_y [clamp [lindex $pad 1] [expr {$g2_y - $stack_half}] [expr {$g2_y + $stack_half}]]
    wire m3 0.8 [list $g2_x $join_y [lindex $pad 0] $join_y [lindex $pad 0] [lindex $pad 1]]
}
set pad [res_via xrb bottom 3]
pin vbias_cs m3 {*}$pad

# LOADS
set unit_w [dict get $load w]
set unit_l [dict get $load l]
set load_y [expr {max([get xm1 top], [get xm2 top]) + 2.5 + $unit_l / 2.0 + 2.1}]
res xload $load [expr {([get xm1 cx] + [get xm2 cx]) / 2.0}] $load_y [llength $load_pattern]
set stripes [get xload stripes]
set pad_half [expr {$unit_w / 2.0 - 0.02}]
set array_left [expr {[lindex $stripes 0] - $pad_half}]
set array_right [expr {[lindex $stripes end] + $pad_half}]

# vdd across the upper pads
set vdd_y [expr {$load_y + $unit_l / 2.0 + 1.0}]
rect m1 $array_left [expr {$vdd_y - 0.8}] $array_right [expr {$vdd_y + 0.8}]
via [expr {($array_left + $array_right) / 2.0}] $vdd_y 1 2 [expr {$array_right - $array_left - 0.4}] 1.2
pin vdd m1 [expr {$array_left + 0.05}] $vdd_y

# xcg and xcs bars across the lower pads, one via for each unit
set xcg_y [expr {$load_y - $unit_l / 2.0 - 0.5}]
set xcs_y [expr {$load_y - $unit_l / 2.0 - 1.5}]
foreach bar_y [list $xcg_y $xcs_y] {
    rect m2 [expr {$array_left - 0.5}] [expr {$bar_y - 0.35}] [expr {$array_right + 0.5}] [expr {$bar_y + 0.35}]
}
foreach unit $load_pattern x $stripes {
    switch $unit {
        A {rect via1 [expr {$x - $pad_half + 0.2}] [expr {$xcg_y - 0.25}] [expr {$x + $pad_half - 0.2}] [expr {$xcg_y + 0.25}]}
        B {rect via1 [expr {$x - $pad_half + 0.2}] [expr {$xcs_y - 0.25}] [expr {$x + $pad_half - 0.2}] [expr {$xcs_y + 0.25}]}
    }
}
pin xcg m2 $array_left $xcg_y
pin xcs m2 [expr {$array_right}] $xcs_y

# dummies: the lower pad goes round the ring to vdd
foreach end {0 end} direction {-1 1} {
    if {[lindex $load_pattern $end] ne "D"} {
        error "the load pattern must begin and end with a dummy"
    }
    set x [lindex $stripes $end]
    set x_out [expr {$direction < 0 ? [get xload west] - 0.4 : [get xload east] + 0.4}]
    wire m1 0.6 [list $x [get xload bottom] $x_out [get xload bottom] $x_out $vdd_y $x $vdd_y]
}

# drains up to the bars in metal 3
foreach name {xm1 xm2} bar_y [list $xcg_y $xcs_y] {
    set spine_y [middle $name drain y]
    set low [expr {max([get $name drain 0], $array_left) + 0.5}]
    set high [expr {min([get $name drain 2], $array_right) - 0.5}]
    set x [expr {$name eq "xm1" ? $low + 0.5 : $high - 0.5}]
    via $x $spine_y 2 3 0.8 0.5
    via $x $bar_y 2 3 0.8 0.4
    wire m3 1.0 [list $x $spine_y $x $bar_y]
}

# xcg over M2 to the neutralising capacitor
if {$cn_drawn} {
    set xcg_end [expr {$array_right + 0.2}]
    via $xcg_end $xcg_y 2 4 0.4 0.4
    set cn_bar_y [middle xcn bar y]
    set cn_bar_x [expr {[lindex [get xcn bar] 2] - 1.0}]
    set xcg_route_y [expr {max($xcg_y, [lindex [get xcn bar] 3] + 1.0)}]
    wire m4 0.8 [list $xcg_end $xcg_y $xcg_end $xcg_route_y $cn_bar_x $xcg_route_y $cn_bar_x $cn_bar_y]
}

# BIAS GROUP
# A diode-connected replica at x, level with the gate it biases, over its source resistor; returns the
# height of its drain strap.
proc replica {name device resistor resistor_params x gate_x gate_y} {
    transistor $name nfet_01v8 $device $x $gate_y e
    wire m3 0.8 [list $gate_x $gate_y [get $name gate 0] $gate_y]
    set top [middle $name drain y]
    via [get $name cx] $top 2 3 0.32 0.5
    wire m3 0.8 [list [get $name gate 0] $gate_y [get $name gate 0] $top [get $name cx] $top]
    res $resistor $resistor_params [get $name cx] [expr {[get $name bottom] - 1.2 - [dict get $resistor_params l] / 2.0 - 2.1}]
    set pad [res_via $resistor top 2]
    wire m2 0.6 [list [lindex $pad 0] [lindex $pad 1] [lindex $pad 0] [middle $name source y]]
    return $top
}

# gate-bias replica of M1 on the CG gate
lassign [get xm1 gate] vg1_x vg1_y
set vg1_top [replica xm1r $m1r xrr $rr [expr {$vg1_x - 2.5 - [transistor_half_width $m1r]}] $vg1_x $vg1_y]

# sink replica on the sink gate
lassign [get xm3 gate] vg3_x vg3_y
set vg3_top [replica xm3d $m3d xrdegd $rdegd [expr {min([get xm1r west], [get xrr west]) - 2.5 - [transistor_half_width $m3d]}] $vg3_x $vg3_y]

# bypass capacitors: the CG gate's at the top, level with the loads, the sink gate's below it
set column_right [expr {min([get xm3d west], [get xrdegd west]) - 3.0}]
mim xcbyp1 $cbyp1 [expr {$column_right - 2.5 - [mim_half_width $cbyp1]}] \
    [expr {[get xload north] - 1.6 - [mim_half_height $cbyp1]}]
set c1_left [lindex [get xcbyp1 plate] 0]
mim xcbyp3 $cbyp3 [expr {$c1_left + [mim_half_width $cbyp3]}] \
    [expr {[lindex [get xcbyp1 plate] 1] - 3.0 - 1.6 - [mim_half_height $cbyp3]}]

set vg1_end [expr {[lindex [get xcbyp1 bar] 2] - 1.0}]
via $vg1_end $vg1_top 3 4 0.5 0.5
wire m3 0.8 [list [get xm1r cx] $vg1_top $vg1_end $vg1_top]
wire m4 0.8 [list $vg1_end $vg1_top $vg1_end [middle xcbyp1 bar y]]

# gate feed, its upper pad level with the vdd bar of the loads
# The feed leaves the core as gate_supply, which the bias block switches off with en.
res xrtop $rtop [get xm1r cx] [expr {$vdd_y - [dict get $rtop l] / 2.0 - 1.0}]
set pad [res_via xrtop bottom 3]
wire m3 0.8 [list [lindex $pad 0] [lindex $pad 1] [lindex $pad 0] $vg1_top]
set pad [res_via xrtop top 2]
pin gate_supply m2 {*}$pad

set vg3_end [expr {[lindex [get xcbyp3 bar] 2] - 1.0}]
set vg3_bar [middle xcbyp3 bar y]
via $vg3_end $vg3_bar 3 4 0.5 0.5
set vg3_x [expr {[get xm3d west] - 1.0}]
wire m3 0.8 [list [get xm3d cx] $vg3_top $vg3_x $vg3_top $vg3_x $vg3_bar $vg3_end $vg3_bar]
pin ibias_sink m3 [expr {[get xm3d cx] - 1.0}] $vg3_top

# VSS RAIL
set rail_y [expr {min([lindex [get xcc plate] 1], [lindex [get xcbyp3 plate] 1], [get xrdeg south], [get xrr south], [get xrdegd south]) - 2.5}]
set rail_left [expr {$c1_left - 1.0}]
set rail_right [lindex [get xcc plate] 2]
rect m3 $rail_left [expr {$rail_y - 1.0}] $rail_right [expr {$rail_y + 1.0}]
pin vss m3 [expr {$rail_left + 0.5}] $rail_y

# capacitor bottom plates of the bypasses along their left edge
rect m3 $rail_left $rail_y [expr {$c1_left + 1.0}] [lindex [get xcbyp1 plate] 3]

# resistor ends
foreach name {xrdeg xrr xrdegd} {
    set pad [res_via $name bottom 3]
    wire m3 1.0 [list [lindex $pad 0] [lindex $pad 1] [lindex $pad 0] $rail_y]
}

# transistor rings; the CS source reaches the rail through the CG ring ties
set vss_top [expr {max([get xm1 tap 3], [get xm2 tap 3])}]
rect m2 $vss_left $rail_y $vss_right $vss_top
via [expr {($vss_left + $vss_right) / 2.0}] $rail_y 2 3 [expr {$vss_right - $vss_left - 0.2}] 1.0
foreach name {xm1r xm3d} {
    set x [expr {[get $name tap 2] - 0.35}]
    wire m2 0.7 [list $x [get $name tap 3] $x $rail_y]
    via $x $rail_y 2 3 0.5 1.0
}

# PORTS
pin rfin m3 $rfin_x $rfin_y

# OUTPUT
write_cell $gds_file
