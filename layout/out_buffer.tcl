# DEVICES
# A transistor's w is one finger, so its width in the schematic is w times nf.
set mf   {w 10 l 0.15 nf 16}
set ms   {w 10 l 0.45 nf 16}
set md   {w 2 l 0.45 nf 1}
set rg   {w 0.35 l 20.5}

# MIM columns of one by two units
set cc   {w 23 l 23 nx 1 ny 2}
set cbyp {w 20 l 20 nx 1 ny 2}

set gds_file build/layout/out_buffer.gds

source layout/common.tcl

# START
begin_cell out_buffer

# FOLLOWER OVER SINK
# The follower's source spine and the sink's drain spine face each other across one metal 2 band,
# which is the output. The sink's gate leaves on the east, toward its diode.
transistor xmf nfet_01v8 $mf 0 0 w
set x_out [get xmf cx]
transistor xms nfet_01v8 $ms $x_out [expr {-[transistor_half_height $mf] - [transistor_half_height $ms] - 0.6}] e

set out_band [list [expr {min([get xmf source 0], [get xms drain 0])}] [get xms drain 1] \
    [expr {max([get xmf source 2], [get xms drain 2])}] [get xmf source 3]]
rect m2 {*}$out_band
set out_y [expr {([lindex $out_band 1] + [lindex $out_band 3]) / 2.0}]

# SINK DIODE
lassign [get xms gate] sink_gate_x sink_gate_y
transistor xmd nfet_01v8 $md [expr {$sink_gate_x + 2.5 + [transistor_half_width $md]}] $sink_gate_y w
set diode_top [middle xmd drain y]
via [get xmd cx] $diode_top 2 3 0.32 0.5
wire m3 0.8 [list $sink_gate_x $sink_gate_y [get xmd gate 0] $sink_gate_y]
wire m3 0.8 [list [get xmd gate 0] $sink_gate_y [get xmd gate 0] $diode_top [get xmd cx] $diode_top]

# COUPLING AND GATE BIAS
# The coupling column sits west of the follower with its bottom plates on the gate. The gate
# resistor stands between them, fed from the follower's drain spine.
lassign [get xmf gate] gate_x gate_y
res xrg $rg [expr {$gate_x - 2.5}] [expr {$gate_y + [dict get $rg l] / 2.0 + 1.0}]
set pad [res_via xrg bottom 3]
set cc_right [expr {[get xrg west] - 1.5}]
mim xcc $cc [expr {$cc_right - [mim_half_width $cc]}] [expr {$gate_y + 2.0}]
wire m3 0.8 [list $gate_x $gate_y [expr {[lindex [get xcc plate] 2] - 0.5}] $gate_y]
wire m3 0.6 [list {*}$pad [lindex $pad 0] $gate_y]
set pad [res_via xrg top 2]
set vdd_y [middle xmf drain y]
wire m2 0.6 [list {*}$pad [get xmf cx] [lindex $pad 1] [get xmf cx] $vdd_y]

# BYPASS
set cbyp_left [expr {max([get xmd east], [get xms east]) + 2.5}]
mim xcbyp $cbyp [expr {$cbyp_left + 2.5 + [mim_half_width $cbyp]}] \
    [expr {[lindex [get xcc plate] 1] + [mim_half_height $cbyp]}]
set bar_x [expr {[lindex [get xcbyp bar] 0] + 0.5}]
via $bar_x $diode_top 3 4 0.5 0.5
wire m3 0.8 [list [get xmd cx] $diode_top $bar_x $diode_top]
wire m4 0.8 [list $bar_x $diode_top $bar_x [middle xcbyp bar y]]

# VSS RAIL
set rail_y [expr {min([lindex [get xcc plate] 1], [lindex [get xcbyp plate] 1], [get xms bottom], [get xmd bottom]) - 2.5}]
set rail_left [expr {[lindex [get xcc plate] 0]}]
set rail_right [lindex [get xcbyp plate] 2]
rect m3 $rail_left [expr {$rail_y - 1.0}] $rail_right [expr {$rail_y + 1.0}]

# bypass bottom plates down their east edge
set plate [get xcbyp plate]
rect m3 [expr {[lindex $plate 2] - 1.0}] $rail_y [lindex $plate 2] [lindex $plate 3]

# sink and diode source spines, and their rings
foreach name {xms xmd} {
    set x [middle $name source x]
    rect m2 [lindex [get $name source] 0] $rail_y [lindex [get $name source] 2] [get $name source 3]
    via $x $rail_y 2 3 [expr {[get $name source 2] - [get $name source 0] - 0.6}] 1.0
    rect m2 [get $name tap 0] [get $name source 1] [get $name tap 2] [get $name tap 3]
    rect m2 [get $name tap 2] [get $name source 1] [get $name source 0] [get $name source 3]
}

# The notch between the sink's ring strip and its first source strip is filled, because it is
# narrower than the spacing that the wide source spine needs.
set first_source [expr {[get xms cx] - [dict get $ms nf] * [finger_pitch $ms] / 2.0}]
rect m2 [get xms tap 0] [get xms source 3] [expr {$first_source + 0.13}] [expr {[get xms cy] + 0.05}]

# the follower's ring, over the sink in metal 3
set tap_x [middle xmf tap x]
via $tap_x [middle xmf tap y] 2 3 0.32 2.0
wire m3 0.8 [list $tap_x [middle xmf tap y] $tap_x $rail_y]

# PORTS
pin in m4 [middle xcc bar x] [middle xcc bar y]
pin out m2 $x_out $out_y
pin ibias m3 [expr {($sink_gate_x + [get xmd gate 0]) / 2.0}] $sink_gate_y
pin vdd m2 [get xmf cx] $vdd_y
pin vss m3 [expr {$rail_left + 0.5}] $rail_y

# OUTPUT
write_cell $gds_file
