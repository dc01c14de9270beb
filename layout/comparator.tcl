# DEVICES
# A transistor's w is one finger, so its width in the schematic is w times nf.
set pair      {w 5 l 1 nf 8}
set dummy     {w 5 l 1 nf 2}
set mirror    {w 4 l 4 nf 2}
set input     {w 5 l 1 nf 2}
set switch    {w 4 l 0.15 nf 1}
set latch     {w 4 l 1 nf 1}
set precharge {w 1 l 0.15 nf 1}
set inverter_n {w 0.5 l 0.15 nf 1}
set inverter_p {w 1 l 0.15 nf 1}
set nor_n     {w 0.5 l 0.15 nf 1}
set nor_p     {w 2 l 0.15 nf 1}

# Each load is eight stripes of 32.5 um in series, 260 um in all.
set load {w 1.41 l 32.5}

# Load stripes from left to right: A of xloadp, B of xloadn, D a dummy tied to vdd
set load_pattern {D A A A A B B B B B B B B A A A A D}

set gds_file build/layout/comparator.gds

source layout/common.tcl

# Places devices in a row, left to right, with gap um between their outlines; the row is centred on x = 0.
proc row {y gap devices} {
    set width [expr {-$gap}]
    foreach {name device parameters side} $devices {
        set width [expr {$width + 2.0 * [fet_half_width $parameters $device] + $gap}]
    }
    set x [expr {-$width / 2.0}]
    foreach {name device parameters side} $devices {
        set half [fet_half_width $parameters $device]
        fet $name $device $parameters [expr {$x + $half}] $y $side
        set x [expr {$x + 2.0 * $half + $gap}]
    }
}

proc row_height {devices} {
    set height 0
    foreach {name device parameters side} $devices {
        set height [expr {max($height, [fet_half_height $parameters $device])}]
    }
    return $height
}

begin_cell comparator

# PREAMPLIFIER MIRROR
set row_mirror [list xpretail nfet_01v8 $mirror e xpremaster nfet_01v8 $mirror w]
set y_mirror 0
row $y_mirror 1.0 $row_mirror
tie xpretail source
tie xpremaster source

# mirror gates meet on the centre line
lassign [get xpretail gate] x1 y1
lassign [get xpremaster gate] x2 y2
wire m3 0.8 [list $x1 $y1 $x2 $y2]
set ibias_x [expr {[get xpremaster cx] - 1.0}]
set point [point xpremaster drain $ibias_x]
wire m3 0.6 [list $ibias_x [lindex $point 1] $ibias_x $y2 $x2 $y2]
pin ibias m3 $ibias_x $y2

# PREAMPLIFIER PAIR
# Halves of xpreinp (A) and xpreinn (B) in the order D A B B A D, mirrored about the centre line
set row_pair [list xdummyw nfet_01v8 $dummy w xpreinp1 nfet_01v8 $pair w xpreinn1 nfet_01v8 $pair e \
    xpreinn2 nfet_01v8 $pair w xpreinp2 nfet_01v8 $pair e xdummye nfet_01v8 $dummy e]
set channel_low [expr {$y_mirror + [row_height $row_mirror]}]
set y_vss_low [expr {$channel_low + 1.0}]
set y_inp [expr {$channel_low + 2.2}]
set y_inn [expr {$channel_low + 3.4}]
set y_pair [expr {$channel_low + 4.6 + [row_height $row_pair]}]
row $y_pair 1.0 $row_pair

# tail node: the four sources on one bar, fed from the tail mirror
set bar [list [get xpreinp1 source 0] [get xpreinp1 source 1] [get xpreinp2 source 2] [get xpreinp1 source 3]]
rect m2 {*}$bar
set x [get xpretail cx]
via $x [middle xpretail drain y] 2 3 0.32 0.5
via $x [middle xpreinp1 source y] 2 3 0.32 0.5
wire m3 0.6 [list $x [middle xpretail drain y] $x [middle xpreinp1 source y]]

# gates: inp from the outer halves, inn from the inner ones on the centre line
track [concat [get xpreinp1 gate] [get xpreinp2 gate]] $y_inp
lassign [get xpreinn1 gate] x1 y1
lassign [get xpreinn2 gate] x2 y2
wire m3 0.8 [list $x1 $y1 $x2 $y2]
track [list 0 $y1] $y_inn
pin inp m4 [lindex [get xpreinp1 gate] 0] $y_inp
pin inn m4 0 $y_inn

# dummies: every terminal on vss
set vss_points {}
foreach name {xdummyw xdummye} {
    set x [get $name cx]
    via $x [middle $name drain y] 2 3 0.32 0.5
    via $x [middle $name source y] 2 3 0.32 0.5
    wire m3 0.6 [list $x [middle $name drain y] $x [middle $name source y]]
    lassign [get $name gate] gate_x gate_y
    tap_point $name
    wire m3 0.6 [list $gate_x $gate_y [middle $name tap x] $gate_y]
    lappend vss_points $x [middle $name source y]
}
foreach name {xpreinp1 xpreinn1 xpreinn2 xpreinp2} {
    lappend vss_points {*}[tap_point $name]
}
foreach name {xpretail xpremaster} {
    lappend vss_points {*}[tap_point $name]
}
track $vss_points $y_vss_low
pin vss m4 [lindex $vss_points 0] $y_vss_low

# drains: preoutn from the A halves, preoutp from the B halves
set channel_pair [expr {$y_pair + [row_height $row_pair]}]
set y_preoutn [expr {$channel_pair + 1.0}]
set y_preoutp [expr {$channel_pair + 2.2}]
set inner 1.0
track [list [expr {[get xpreinp1 drain 2] - $inner}] [middle xpreinp1 drain y] \
    [expr {[get xpreinp2 drain 0] + $inner}] [middle xpreinp2 drain y]] $y_preoutn
track [list [expr {[get xpreinn1 drain 0] + $inner}] [middle xpreinn1 drain y] \
    [expr {[get xpreinn2 drain 2] - $inner}] [middle xpreinn2 drain y]] $y_preoutp
foreach name {xpreinp1 xpreinn2} {
    via [expr {[get $name drain 2] - $inner}] [middle $name drain y] 2 3 0.32 0.5
}
foreach name {xpreinp2 xpreinn1} {
    via [expr {[get $name drain 0] + $inner}] [middle $name drain y] 2 3 0.32 0.5
}

# LOADS
set unit_l [dict get $load l]
set y_load [expr {$y_preoutp + 6.0 + $unit_l / 2.0 + 2.0}]
res xload $load 0 $y_load [llength $load_pattern]
set stripes [get xload stripes]
set top [get xload top]
set bottom [get xload bottom]

proc bridge {stripes first end} {
    set x1 [lindex $stripes $first]
    set x2 [lindex $stripes [expr {$first + 1}]]
    rect m1 [expr {$x1 - 0.5}] [expr {$end - 0.5}] [expr {$x2 + 0.5}] [expr {$end + 0.5}]
}

# Each group of four is a meander with both ends at the bottom; B's two groups meet at the centre.
foreach first {1 5 9 13} {
    bridge $stripes $first $top
    bridge $stripes [expr {$first + 1}] $bottom
    bridge $stripes [expr {$first + 2}] $top
}
bridge $stripes 8 $bottom
bridge $stripes 16 $bottom

# A's two groups in series through metal 3 below the array
set y_link [expr {$bottom - 1.8}]
res_via xload bottom 3 4
res_via xload bottom 3 13
wire m3 0.6 [list [lindex $stripes 4] $bottom [lindex $stripes 4] $y_link [lindex $stripes 13] $y_link [lindex $stripes 13] $bottom]

# vdd: dummies, A's end at stripe 16 through the dummy beside it, and B's end at stripe 5
set y_vdd_load [expr {$bottom - 3.2}]
rect m2 [expr {[lindex $stripes 0] - 0.4}] [expr {$y_vdd_load - 0.4}] [expr {[lindex $stripes end] + 0.4}] [expr {$y_vdd_load + 0.4}]
foreach stripe {0 17} {
    res_via xload bottom 2 $stripe
    res_via xload top 2 $stripe
    set x [lindex $stripes $stripe]
    rect m2 [expr {$x - 0.3}] $y_vdd_load [expr {$x + 0.3}] $top
}
res_via xload bottom 2 5
set x [lindex $stripes 5]
rect m2 [expr {$x - 0.3}] $y_vdd_load [expr {$x + 0.3}] $bottom

# preoutp at stripe 1 carried west, preoutn at stripe 12 carried east, both on metal 4
set preoutp_x [expr {[get xload west] - 1.5}]
set preoutn_x [expr {[get xload east] + 1.5}]
res_via xload bottom 4 1
wire m4 0.6 [list [lindex $stripes 1] $bottom $preoutp_x $bottom]
via $preoutp_x $bottom 3 4
res_via xload bottom 4 12
wire m4 0.6 [list [lindex $stripes 12] $bottom $preoutn_x $bottom]
via $preoutn_x $bottom 3 4

# STRONGARM
set y_switch [expr {[get xload north] + 2.0}]
stand xtail nfet_01v8 $switch 0 $y_switch w
tie xtail source

set x_input [expr {3.0 + [fet_half_width $input]}]
set y_input [expr {[get xtail top] + 1.0}]
mirrored xinputp xinputn nfet_01v8 $input $x_input $y_input w
rect m2 [get xinputp source 0] [get xinputp source 1] [get xinputn source 2] [get xinputp source 3]
join_points [point xtail drain 0] [point xinputp source 0] 0.6

# preout risers up both sides of the array to the input gates
# Both tracks span the same width, between the risers, for equal capacitance.
wire m4 0.5 [list $preoutp_x $y_preoutp $preoutn_x $y_preoutp]
via $preoutp_x $y_preoutp 3 4
wire m3 0.6 [list $preoutp_x $y_preoutp $preoutp_x [lindex [get xinputp gate] 1] {*}[get xinputp gate]]
wire m4 0.5 [list $preoutp_x $y_preoutn $preoutn_x $y_preoutn]
via $preoutn_x $y_preoutn 3 4
wire m3 0.6 [list $preoutn_x $y_preoutn $preoutn_x [lindex [get xinputn gate] 1] {*}[get xinputn gate]]

# strobe, vss and the side nodes in the channel above the inputs
set channel [get xinputp top]
set y_strobe [expr {$channel + 1.0}]
set y_vss_mid [expr {$channel + 2.2}]
set y_side [expr {$channel + 3.4}]

set x_latch $x_input
set y_latch_n [expr {$channel + 4.6}]
mirrored xlatchnp xlatchnn nfet_01v8 $latch $x_latch $y_latch_n e

set y_latch_p [expr {[get xlatchnp top] + 3.4}]
mirrored xlatchpp xlatchpn pfet_01v8 $latch $x_latch $y_latch_p e
set x_precharge_x [expr {-[get xlatchpp west] + 0.8 + [fet_half_width $precharge pfet_01v8]}]
mirrored xprechargex xprechargey pfet_01v8 $precharge $x_precharge_x $y_latch_p w
set x_precharge_p [expr {-[get xprechargex west] + 1.2 + [fet_half_width $precharge pfet_01v8]}]
mirrored xprechargep xprechargen pfet_01v8 $precharge $x_precharge_p $y_latch_p e

foreach side {w e} {
    if {$side eq "w"} {
        lassign {xinputp xlatchnp xlatchpp xprechargex xprechargep -1} input latch_n latch_p \
            precharge_out precharge_side sign
    } else {
        lassign {xinputn xlatchnn xlatchpn xprechargey xprechargen 1} input latch_n latch_p \
            precharge_out precharge_side sign
    }
    set x_spine [get $input cx]

    # side node: input drain, latch source, precharge
    join_points [point $input drain $x_spine] [point $latch_n source $x_spine]
    set drop [point $precharge_side source [get $precharge_side cx]]
    wire m3 0.5 [list {*}$drop [lindex $drop 0] $y_side]
    via [lindex $drop 0] $y_side 3 4
    via $x_spine $y_side 3 4
    wire m4 0.5 [list [lindex $drop 0] $y_side $x_spine $y_side]

    # output node: latch drains and precharge, bottom spines of the pmos row joined in metal 2
    join_points [point $latch_n drain $x_spine] [point $latch_p source $x_spine]
    set first [expr {$sign < 0 ? [get $precharge_out source 2] : [get $latch_p source 2]}]
    set second [expr {$sign < 0 ? [get $latch_p source 0] : [get $precharge_out source 0]}]
    rect m2 $first [get $latch_p source 1] $second [get $latch_p source 3]

    # latch gates in one column
    lassign [get $latch_n gate] x1 y1
    lassign [get $latch_p gate] x2 y2
    wire m3 0.5 [list $x1 $y1 $x2 $y2]

    # precharge gates
    lassign [get $precharge_out gate] x1 y1
    lassign [get $precharge_side gate] x2 y2
    wire m3 0.6 [list $x1 $y1 $x2 $y2]
    set x_strobe [expr {($x1 + $x2) / 2.0}]
    wire m3 0.5 [list $x_strobe $y1 $x_strobe $y_strobe]
    via $x_strobe $y_strobe 3 4
    lappend strobe_x $x_strobe

    # pmos rings and sources to the vdd row above
    foreach name [list $latch_p $precharge_out $precharge_side] {
        tie $name drain
    }

    # nmos rings to the vss track
    foreach name [list $input $latch_n] {
        set tap [tap_point $name]
        wire m3 0.5 [list {*}$tap [lindex $tap 0] $y_vss_mid]
        via [lindex $tap 0] $y_vss_mid 3 4
        lappend vss_mid_x [lindex $tap 0]
    }
}

# strobe from the tail switch's gate between the inputs
lassign [get xtail gate] x y
wire m3 0.5 [list $x $y $x $y_strobe]
via $x $y_strobe 3 4
wire m4 0.5 [list [lindex $strobe_x 0] $y_strobe [lindex $strobe_x 1] $y_strobe]
pin strobe m4 $x $y_strobe

# the switch's ring and source
set tap [tap_point xtail]
wire m3 0.5 [list {*}$tap [lindex $tap 0] $y_vss_mid]
via [lindex $tap 0] $y_vss_mid 3 4

# cross coupling: each output to the other side's gate column
set y_cross_x [expr {[get xlatchnp top] + 1.1}]
set y_cross_y [expr {[get xlatchnp top] + 2.3}]
foreach output {xlatchnp xlatchnn} gate {xlatchnn xlatchnp} y [list $y_cross_x $y_cross_y] {
    set x_output [get $output cx]
    set x_gate [lindex [get $gate gate] 0]
    via $x_output $y 3 4
    via $x_gate $y 3 4
    wire m4 0.5 [list $x_output $y $x_gate $y]
}

# vdd row over the pmos
set vdd_y [expr {[get xlatchpp top] + 0.8}]
set vdd_bar [list [get xprechargep west] [expr {$vdd_y - 0.5}] [get xprechargen east] [expr {$vdd_y + 0.5}]]
rect m2 {*}$vdd_bar
foreach name {xprechargep xprechargex xlatchpp xlatchpn xprechargey xprechargen} {
    rect m2 [get $name drain 0] [get $name drain 1] [get $name drain 2] $vdd_y
}

# SR LATCH
# pmos in one row, nmos above, in columns from the centre out: keep, latch, inverter
set y_sr_p [expr {$vdd_y + 2.6}]
set x_keep [expr {0.5 + [fet_half_width $nor_p pfet_01v8]}]
mirrored xlatchkeepbp xlatchkeepp pfet_01v8 $nor_p $x_keep $y_sr_p e
set x_nor [expr {-[get xlatchkeepbp west] + 1.2 + [fet_half_width $nor_p pfet_01v8]}]
mirrored xlatchsetp xlatchresetp pfet_01v8 $nor_p $x_nor $y_sr_p w
set x_inverter [expr {-[get xlatchsetp west] + 1.2 + [fet_half_width $inverter_p pfet_01v8]}]
mirrored xsetinvp xresetinvp pfet_01v8 $inverter_p $x_inverter $y_sr_p w

set y_sr_n [expr {[get xlatchkeepbp top] + 3.6}]
mirrored xlatchkeepbn xlatchkeepn nfet_01v8 $nor_n $x_keep $y_sr_n e
mirrored xlatchsetn xlatchresetn nfet_01v8 $nor_n $x_nor $y_sr_n w
mirrored xsetinvn xresetinvn nfet_01v8 $inverter_n $x_inverter $y_sr_n w

set y_input_track [expr {$vdd_y + 1.3}]
set channel [get xlatchkeepbp top]
set y_set [expr {$channel + 0.9}]
set y_decision [expr {$channel + 1.9}]
set y_decisionb [expr {$channel + 2.9}]

foreach side {w e} {
    if {$side eq "w"} {
        lassign {xsetinvp xsetinvn xlatchsetp xlatchsetn xlatchkeepbp xlatchkeepbn xlatchnp} \
            inverter_p inverter_n nor_p nor_n keep_p keep_n output
    } else {
        lassign {xresetinvp xresetinvn xlatchresetp xlatchresetn xlatchkeepp xlatchkeepn xlatchnn} \
            inverter_p inverter_n nor_p nor_n keep_p keep_n output
    }

    # latch output to the inverter's gates
    lassign [get $inverter_p gate] x_gate y_gate
    set x_output [get $output cx]
    wire m3 0.5 [list $x_output [middle $output drain y] $x_output $y_input_track]
    via $x_output $y_input_track 3 4
    via $x_gate $y_input_track 3 4
    wire m4 0.5 [list $x_output $y_input_track $x_gate $y_input_track]
    wire m3 0.5 [list $x_gate $y_input_track {*}[get $inverter_n gate]]

    # inverter output to the nor gates
    set x [get $inverter_p cx]
    join_points [point $inverter_p drain $x] [point $inverter_n source $x]
    lassign [get $nor_p gate] x_gate y_gate
    wire m3 0.5 [list $x_gate $y_gate {*}[get $nor_n gate]]
    wire m3 0.5 [list $x $y_set $x_gate $y_set]

    # vdd and vss rails, rings
    rect m2 [get $inverter_p source 0] $vdd_y [get $inverter_p source 2] [get $inverter_p source 3]
    tie $inverter_p source
    tie $nor_p drain
    set x [get $nor_p cx]
    join_points [point $nor_p drain $x] [list $x $vdd_y]
    via $x $vdd_y 2 3 0.32 0.5
    set tap [tap_point $keep_p]
    join_points $tap [list [lindex $tap 0] $vdd_y]
    via [lindex $tap 0] $vdd_y 2 3 0.32 0.5
    foreach name [list $inverter_n $nor_n $keep_n] {
        tie $name drain
    }

    # nor middle node, bottom spines of the pmos joined
    set first [expr {$side eq "w" ? [get $nor_p source 2] : [get $keep_p source 2]}]
    set second [expr {$side eq "w" ? [get $keep_p source 0] : [get $nor_p source 0]}]
    rect m2 $first [get $nor_p source 1] $second [get $nor_p source 3]

    # nor output
    set x [get $keep_p cx]
    join_points [point $keep_p drain $x] [point $keep_n source $x]
    set first [expr {$side eq "w" ? [get $nor_n source 2] : [get $keep_n source 2]}]
    set second [expr {$side eq "w" ? [get $keep_n source 0] : [get $nor_n source 0]}]
    rect m2 $first [get $nor_n source 1] $second [get $nor_n source 3]

    # keep gates
    lassign [get $keep_p gate] x_gate y_gate
    wire m3 0.5 [list $x_gate $y_gate {*}[get $keep_n gate]]
}

# each nor output to the other side's keep gates
foreach output {xlatchkeepn xlatchkeepbn} gate {xlatchkeepbp xlatchkeepp} y [list $y_decision $y_decisionb] {
    set x_output [get $output cx]
    set x_gate [lindex [get $gate gate] 0]
    via $x_output $y 3 4
    via $x_gate $y 3 4
    wire m4 0.5 [list $x_output $y $x_gate $y]
}
pin decision m4 [get xlatchkeepn cx] $y_decision

# vss row over the nmos, down the west side to the tracks
set vss_y [expr {[get xlatchkeepbn top] + 0.8}]
set vss_x [expr {[get xdummyw west] - 1.5}]
rect m2 $vss_x [expr {$vss_y - 0.5}] [get xsetinvn east] [expr {$vss_y + 0.5}]
rect m2 [get xresetinvn west] [expr {$vss_y - 0.5}] [get xresetinvn east] [expr {$vss_y + 0.5}]
rect m2 [get xsetinvn west] [expr {$vss_y - 0.5}] [get xresetinvn east] [expr {$vss_y + 0.5}]
foreach name {xsetinvn xlatchsetn xlatchkeepbn xlatchkeepn xlatchresetn xresetinvn} {
    rect m2 [get $name drain 0] [get $name drain 1] [get $name drain 2] $vss_y
}
via $vss_x $vss_y 2 3 0.5 0.5
wire m3 0.8 [list $vss_x $vss_y $vss_x $y_vss_low]
via $vss_x $y_vss_low 3 4
wire m4 0.5 [list $vss_x $y_vss_low [lindex $vss_points 0] $y_vss_low]
lappend vss_mid_x $vss_x
via $vss_x $y_vss_mid 3 4
wire m4 0.5 [list $vss_x $y_vss_mid [tcl::mathfunc::max {*}$vss_mid_x] $y_vss_mid]

# vdd down the east side to the loads
set vdd_x [expr {[get xdummye east] + 1.5}]
rect m2 [get xprechargen east] [expr {$vdd_y - 0.5}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.5}]
via $vdd_x $vdd_y 2 3 0.5 0.5
wire m3 0.8 [list $vdd_x $vdd_y $vdd_x $y_vdd_load]
via $vdd_x $y_vdd_load 3 4
set x [expr {[lindex $stripes end] + 0.2}]
via $x $y_vdd_load 2 4 0.5 0.5
wire m4 0.6 [list $x $y_vdd_load $vdd_x $y_vdd_load]
pin vdd m2 $vdd_x $vdd_y

# OUTPUT
write_cell $gds_file
