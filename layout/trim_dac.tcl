# DEVICES
# Every source is a unit of W 6 and L 1 (the LSB), and bit k has 2^k of them.
set unit {w 6 l 1}
set switch_sizes {1 1 1 2 4 8}
set switch_length 0.15

# Source array, top row first: a digit k is a unit of bit k, D a dummy tied to vdd. Every bit is
# placed point-symmetric about the LSB in the centre, so that all six share one centroid.
set source_pattern {
    DDDDDDDDDDD
    D545454545D
    D353525353D
    D545454545D
    D251505152D
    D545454545D
    D353525353D
    D545454545D
    DDDDDDDDDDD
}

# Metal 2 buses over each row, from the top: the six tails and vdd
set bus_nets {tail5 tail4 tail3 vdd tail2 tail1 tail0}
set bus_pitch 0.8

# Vertical metal 3 lines east of the array, from the west; vdd lies last, so that the switches' ring
# ties reach it without crossing a bus
set line_nets {vbp tail0 tail1 tail2 tail3 tail4 tail5 vdd}
set line_pitch 0.8

set gds_file build/layout/trim_dac.gds

source layout/common.tcl

proc line_x {net} {
    expr {$::line_x0 + [lsearch $::line_nets $net] * $::line_pitch}
}

# START
begin_cell trim_dac

# SOURCE ARRAY
# One generated row a pattern row, its units on separate diffusions inside one n-well ring. The
# generator turns every other unit round, so the drain is the west stripe of even columns.
set rows [lmap row [split [string trim $source_pattern] "\n"] {string trim $row}]
set columns [string length [lindex $rows 0]]
set row_parameters [concat $unit nf $columns doverlap 0 viagl 100 viagr 100]
set unit_pitch [finger_pitch $row_parameters sky130_fd_pr__pfet_01v8]
set unit_half_width [expr {([dict get $unit l] + 0.58) / 2.0}]
set stripe [expr {[dict get $unit l] / 2.0 + 0.145}]
set half [expr {[dict get $unit w] / 2.0}]
set ring_x [expr {($columns * $unit_pitch - 0.28) / 2.0 + 0.425}]
set ring_y [expr {$half + 0.83}]
set row_pitch [expr {2.0 * ($ring_y + 0.265)}]
set gate_y [expr {$half + 0.32}]
set line_x0 [expr {$ring_x + 1.5}]

set row_index 0
set vias {}
foreach pattern $rows {
    if {[string length $pattern] != $columns} {
        error "source pattern row $row_index has [string length $pattern] units, not $columns"
    }
    set y [expr {-$row_index * $row_pitch}]
    lassign [place row$row_index sky130_fd_pr__pfet_01v8 $row_parameters 0 $y] cx cy
    set first [expr {$cx - ($columns - 1) * $unit_pitch / 2.0}]
    set used {vdd}
    set gate_span {}
    for {set column 0} {$column < $columns} {incr column} {
        set unit_type [string index $pattern $column]
        set x [expr {$first + $column * $unit_pitch}]
        if {$unit_type eq "D"} {
            # drain, gate and source shorted under one plate
            rect m1 [expr {$x - $stripe - 0.115}] [expr {$cy - $gate_y - 0.115}] \
                [expr {$x + $stripe + 0.115}] [expr {$cy + $gate_y + 0.115}]
            lappend vias $x vdd
            continue
        }
        set drain_side [expr {$column % 2 ? 1 : -1}]
        foreach net [list tail$unit_type vdd] direction [list $drain_side [expr {-$drain_side}]] {
            set xs [expr {$x + $direction * $stripe}]
            rect m1 [expr {$xs - 0.145}] [expr {$cy - $half}] [expr {$xs + 0.145}] [expr {$cy + $half}]
            lappend vias $xs $net
            lappend used $net
        }
        lappend gate_span $x
    }

    # buses of the nets that this row uses
    foreach net $bus_nets {
        set bus_y($net) [expr {$cy + ([lsearch $bus_nets $net] - 3) * $bus_pitch}]
    }
    foreach net [lsort -unique $used] {
        rect m2 [expr {$cx - $ring_x - 0.3}] [expr {$bus_y($net) - 0.2}] [expr {[line_x $net] + 0.2}] [expr {$bus_y($net) + 0.2}]
        via [line_x $net] $bus_y($net) 2 3
    }
    foreach {x net} $vias {
        rect via1 [expr {$x - 0.13}] [expr {$bus_y($net) - 0.13}] [expr {$x + 0.13}] [expr {$bus_y($net) + 0.13}]
    }
    set vias {}

    # ring ties on both sides
    foreach side {-1 1} {
        set x [expr {$cx + $side * $ring_x}]
        rect m1 [expr {$x - 0.145}] [expr {$bus_y(vdd) - 0.3}] [expr {$x + 0.145}] [expr {$bus_y(vdd) + 0.3}]
        rect via1 [expr {$x - 0.13}] [expr {$bus_y(vdd) - 0.13}] [expr {$x + 0.13}] [expr {$bus_y(vdd) + 0.13}]
    }

    # gate strap over the top contacts, out to the vbp line in metal 2
    if {[llength $gate_span] > 0} {
        set west [expr {[lindex $gate_span 0] - $unit_half_width}]
        set east [expr {[lindex $gate_span end] + $unit_half_width}]
        rect m1 $west [expr {$cy + $gate_y - 0.145}] $east [expr {$cy + $gate_y + 0.145}]
        rect via1 [expr {$east - 0.4}] [expr {$cy + $gate_y - 0.13}] [expr {$east - 0.14}] [expr {$cy + $gate_y + 0.13}]
        rect m2 [expr {$east - 0.5}] [expr {$cy + $gate_y - 0.15}] [expr {[line_x vbp] + 0.2}] [expr {$cy + $gate_y + 0.15}]
        via [line_x vbp] [expr {$cy + $gate_y}] 2 3
    }
    incr row_index
}
set array_top [expr {$ring_y + 0.265}]
set array_bottom [expr {-($row_index - 1) * $row_pitch - $ring_y - 0.265}]
rect nwell [expr {-$ring_x - 0.265}] $array_bottom [expr {$ring_x + 0.265}] $array_top

# SWITCHES
# A column east of the lines, each switch in its own ring with its gate toward its inverter. The
# source is fed from its tail line in metal 4, the ring from the vdd line in metal 2. Each switch
# stands level with a row of the array, so that its ring tie meets that row's vdd bus in one via.
set switch_rows {1 2 3 4 5 7}
set vdd_line_x [line_x vdd]
set switch_x [expr {$vdd_line_x + 2.5 + [transistor_half_width {w 1 l 0.15 nf 1} pfet_01v8]}]
for {set bit 0} {$bit < 6} {incr bit} {
    set parameters [list w [lindex $switch_sizes $bit] l $switch_length nf 1]
    transistor xsw$bit pfet_01v8 $parameters $switch_x [expr {-[lindex $switch_rows $bit] * $row_pitch}] e

    set tail_x [line_x tail$bit]
    set source_y [middle xsw$bit source y]
    set source_x [expr {[get xsw$bit source 0] + 0.4}]
    via $source_x $source_y 2 4 0.5 0.32
    via $tail_x $source_y 3 4
    wire m4 0.6 [list $tail_x $source_y $source_x $source_y]

    set tap_y [middle xsw$bit tap y]
    rect m2 [expr {$vdd_line_x - 0.2}] [expr {$tap_y - 0.3}] [get xsw$bit tap 0] [expr {$tap_y + 0.3}]
    via $vdd_line_x $tap_y 2 3
}
set lines_bottom [expr {min($array_bottom, [get xsw5 bottom])}]
foreach net $line_nets {
    set x [line_x $net]
    rect m3 [expr {$x - 0.2}] [expr {$lines_bottom + 0.2}] [expr {$x + 0.2}] [expr {$array_top - 0.2}]
}

# output line east of the gate stacks, joining the drain spines
set out_x [expr {[lindex [get xsw0 gate] 0] + 1.2}]
for {set bit 0} {$bit < 6} {incr bit} {
    rect m2 [get xsw$bit drain 0] [get xsw$bit drain 1] [expr {$out_x + 0.3}] [get xsw$bit drain 3]
}
rect m2 [expr {$out_x - 0.3}] [get xsw5 drain 1] [expr {$out_x + 0.3}] [get xsw0 drain 3]

# BIT INVERTERS
# A kit inverter behind a tap cell at the height of each switch's gate, with the output taken up
# through a via stack on its Y stripe and the input brought out on metal 2.
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set tap_x [expr {$out_x + 2.5}]
set cell_right [expr {$tap_x + 0.46 + 1.38}]
set inverter_vdd_x [expr {$cell_right + 1.0}]
set inverter_vss_x [expr {$cell_right + 2.0}]
for {set bit 0} {$bit < 6} {incr bit} {
    lassign [get xsw$bit gate] gate_x gate_y
    set base [expr {$gate_y - 1.9}]
    box values ${tap_x}um ${base}um ${tap_x}um ${base}um
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1
    identify xtap$bit
    set inverter_x [expr {$tap_x + 0.46}]
    box values ${inverter_x}um ${base}um ${inverter_x}um ${base}um
    getcell sky130_fd_sc_hd__inv_1
    identify xinv$bit

    # output to the switch gate
    set y_x [expr {$inverter_x + 0.885}]
    rect mcon [expr {$y_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$y_x + 0.085}] [expr {$gate_y + 0.085}]
    via $y_x $gate_y 1 3
    wire m3 0.6 [list $gate_x $gate_y $y_x $gate_y]

    # input pin
    set a_x [expr {$inverter_x + 0.485}]
    set a_y [expr {$base + 1.195}]
    rect mcon [expr {$a_x - 0.085}] [expr {$a_y - 0.085}] [expr {$a_x + 0.085}] [expr {$a_y + 0.085}]
    via $a_x $a_y 1 2
    pin code$bit m2 $a_x $a_y

    # rails out to the supply lines
    foreach rail_y [list [expr {$base + 2.72}] $base] supply_x [list $inverter_vdd_x $inverter_vss_x] {
        rect m1 $cell_right [expr {$rail_y - 0.24}] [expr {$supply_x + 0.2}] [expr {$rail_y + 0.24}]
        via $supply_x $rail_y 1 2 0.32 0.32
    }
}
set supply_bottom [expr {[lindex [get xsw5 gate] 1] - 2.4}]
set supply_top [expr {[lindex [get xsw0 gate] 1] + 1.2}]
rect m2 [expr {$inverter_vdd_x - 0.3}] $supply_bottom [expr {$inverter_vdd_x + 0.3}] $array_top
rect m2 [expr {$inverter_vss_x - 0.3}] $supply_bottom [expr {$inverter_vss_x + 0.3}] $supply_top

# vdd across the top, from the array's line to the inverters' line
set vdd_y [expr {$array_top - 0.6}]
rect m3 [expr {$vdd_line_x - 0.2}] [expr {$vdd_y - 0.4}] [expr {$inverter_vdd_x + 0.3}] [expr {$vdd_y + 0.4}]
via $inverter_vdd_x $vdd_y 2 3 0.32 0.5

# PORTS
pin vbp m3 [line_x vbp] [expr {$lines_bottom + 0.5}]
pin vdd m3 $vdd_line_x [expr {$lines_bottom + 0.5}]
pin out m2 $out_x [middle xsw5 drain y]
pin vss m2 $inverter_vss_x [expr {$supply_bottom + 0.3}]

# OUTPUT
write_cell $gds_file
