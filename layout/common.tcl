# CELL
proc begin_cell {name} {
    drc off
    units microns
    snap internal
    cellname rename (UNNAMED) $name
}

proc write_cell {gds_file} {
    select top cell
    file mkdir [file dirname $gds_file]
    gds write $gds_file
    quit -noprompt
}

# GEOMETRY
proc grid {value} {
    expr {round($value * 200) / 200.0}
}

proc clamp {value low high} {
    expr {min(max($value, $low), $high)}
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Cuts from metal "bottom" up to metal "top" over one region, with landing metal around each.
proc via {x y bottom top {width 0.32} {height 0.32}} {
    set half_x [expr {max($width, 0.32) / 2.0}]
    set half_y [expr {max($height, 0.32) / 2.0}]
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level [expr {$x - $half_x - 0.06}] [expr {$y - $half_y - 0.06}] \
            [expr {$x + $half_x + 0.06}] [expr {$y + $half_y + 0.06}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# Places a generated device with its centre at (x, y) and returns the centre.
proc place {name device parameters x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [grid [expr {$x - ($x1 + $x2) / 2.0}]]um
    move n [grid [expr {$y - ($y1 + $y2) / 2.0}]]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]]
}



# The generator stretches and snaps the finger pitch of multi-finger devices, so it is measured
# on two throwaway devices of two and three fingers.
proc finger_pitch {parameters {device sky130_fd_pr__nfet_01v8}} {
    if {[dict get $parameters nf] == 1} {
        return [expr {[dict get $parameters l] + 0.29}]
    }
    foreach fingers {2 3} {
        dict set parameters nf $fingers
        box values 0 0 0 0
        magic::gencell sky130::$device probe$fingers {*}$parameters
        select cell probe$fingers
        lassign [box values] x1 y1 x2 y2
        set width($fingers) [expr {$x2 - $x1}]
        delete
    }
    return [grid [expr {$width(3) - $width(2)}]]
}

# res_high_po stripes side by side, each with its own end pads in metal 1.
proc res {name parameters x y {count 1}} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    lassign [place $name $model [list l $l nx $count] $x $y] cx cy
    set pitch [expr {$w + 0.48}]
    set stripes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend stripes [expr {$cx + ($i - ($count - 1) / 2.0) * $pitch}]
    }
    set ring_x [expr {($count * $pitch - 0.48) / 2.0 + 0.565}]
    set ring_y [expr {$l / 2.0 + 2.645}]
    set ::device($name) [dict create cx $cx cy $cy stripes $stripes pad_width [expr {$w - 0.3}] \
        top [expr {$cy + $l / 2.0 + 1.0}] bottom [expr {$cy - $l / 2.0 - 1.0}] \
        west [expr {$cx - $ring_x - 0.3}] east [expr {$cx + $ring_x + 0.3}] \
        north [expr {$cy + $ring_y + 0.3}] south [expr {$cy - $ring_y - 0.3}]]
}

# Via stack on one end pad of a resistor stripe.
proc res_via {name end top {stripe 0}} {
    set x [lindex [dict get $::device($name) stripes] $stripe]
    set y [dict get $::device($name) $end]
    via $x $y 1 $top [dict get $::device($name) pad_width] 1.2
    return [list $x $y]
}

# The generator joins the top plates of a column and the bottom-plate contacts beside it. Here the
# bottom plates are joined in metal 3 under the whole array, and the columns' top plates go up to
# a metal 4 bar above it. The bar runs 2.5 um past the array on each side, so that vias from
# metal 3 land clear of the MIM's spacing to other metal 3.
proc mim {name parameters x y} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nx [dict get $parameters nx]
    set ny [dict get $parameters ny]
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $parameters $x $y] cx cy
    set dx [expr {$w + 3.06}]
    set dy [expr {$l + 1.6}]
    set first [expr {$cx - 0.73 - ($nx - 1) * $dx / 2.0}]
    set last [expr {$first + ($nx - 1) * $dx}]
    set top [expr {$cy + $ny * $dy / 2.0}]
    set plate_half [expr {($ny - 1) * $dy / 2.0 + $l / 2.0 + 0.2}]
    set plate [list [expr {$first - $w / 2.0 - 0.2}] [expr {$cy - $plate_half}] [expr {$last + $w / 2.0 + 1.66}] [expr {$cy + $plate_half}]]
    rect m3 {*}$plate
    set bar [list [expr {[lindex $plate 0] - 2.5}] [expr {$top + 0.6}] [expr {[lindex $plate 2] + 2.5}] [expr {$top + 1.6}]]
    rect m4 {*}$bar
    for {set column 0} {$column < $nx} {incr column} {
        set xc [expr {$first + $column * $dx}]
        rect m4 [expr {$xc - $w / 4.0}] [expr {$cy + $plate_half - 1.2}] [expr {$xc + $w / 4.0}] [expr {$top + 0.7}]
    }
    set ::device($name) [dict create cx $cx cy $cy plate $plate bar $bar \
        west [expr {[lindex $bar 0]}] east [expr {[lindex $bar 2]}] north [lindex $bar 3] south [lindex $plate 1]]
}



proc mim_half_width {parameters} {
    dict with parameters {
        expr {(($nx - 1) * ($w + 3.06) + $w + 1.86) / 2.0}
    }
}

proc mim_half_height {parameters} {
    dict with parameters {
        expr {$ny * ($l + 1.6) / 2.0}
    }
}

proc get {name key {index {}}} {
    set value [dict get $::device($name) $key]
    if {$index ne {}} {
        return [lindex $value $index]
    }
    return $value
}

proc middle {name key axis} {
    set box [get $name $key]
    if {$axis eq "x"} {
        return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    }
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

# TRANSISTOR WITH RING
# An nfet_01v8 or pfet_01v8 in its own guard ring, drawn and wired as lna_core's NMOS: even stripes
# are the source and odd ones the drain, with metal 2 strips up to a drain spine above the ring and
# down to a source spine below it, each strip on the half of its stripe nearest its spine. The gate
# rows are strapped in metal 1 and leave through the ring on gate_side (w or e) to a via stack, and
# the ring is tied in metal 2 on the other side. A PMOS ring is the n-well tap.
proc transistor {name device parameters x y gate_side {gate_top 3}} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    set pitch [finger_pitch $parameters sky130_fd_pr__$device]
    set side [expr {$gate_side eq "w" ? -1 : 1}]
    set tap_via [expr {$side < 0 ? "viagr" : "viagl"}]
    lassign [place $name sky130_fd_pr__$device [concat $parameters $tap_via 100] $x $y] cx cy

    set half [expr {$w / 2.0}]
    set diff [expr {$nf * $pitch / 2.0 + 0.145}]
    set ring_x [expr {$diff + 0.425}]
    set ring_y [expr {$half + 0.785}]

    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set toward [expr {$i % 2 ? 1 : -1}]
        set inner [expr {$cy - $toward * 0.1}]
        rect m1 [expr {$xs - 0.145}] $inner [expr {$xs + 0.145}] [expr {$cy + $toward * $half}]
        rect via1 [expr {$xs - 0.13}] $cy [expr {$xs + 0.13}] [expr {$cy + $toward * ($half - 0.1)}]
        rect m2 [expr {$xs - 0.13}] [expr {$cy - $toward * 0.05}] [expr {$xs + 0.13}] [expr {$cy + $toward * ($ring_y + 0.6)}]
    }
    set drain [list [expr {$cx - $diff - 0.1}] [expr {$cy + $ring_y + 0.5}] [expr {$cx + $diff + 0.1}] [expr {$cy + $ring_y + 1.3}]]
    set source [list [expr {$cx - $diff - 0.1}] [expr {$cy - $ring_y - 1.3}] [expr {$cx + $diff + 0.1}] [expr {$cy - $ring_y - 0.5}]]
    rect m2 {*}$drain
    rect m2 {*}$source

    # gate rows, joined outside the ring
    set row [expr {$half + ($device eq "pfet_01v8" ? 0.32 : 0.275)}]
    set last_finger [expr {$cx - $side * (($nf - 1) * $pitch / 2.0 + max(0.145, $l / 2.0))}]
    set gate_x [expr {$cx + $side * ($ring_x + 0.5)}]
    foreach y_row [list [expr {$cy + $row}] [expr {$cy - $row}]] {
        rect m1 [expr {$gate_x + $side * 0.2}] [expr {$y_row - 0.115}] $last_finger [expr {$y_row + 0.115}]
    }
    rect m1 [expr {$gate_x - 0.2}] [expr {$cy - $row - 0.115}] [expr {$gate_x + 0.2}] [expr {$cy + $row + 0.115}]
    via $gate_x $cy 1 $gate_top 0.32 [expr {max(0.6, $w - 1.0)}]

    # ring tie
    set tap_x [expr {$cx - $side * $ring_x}]
    rect m1 [expr {$tap_x - 0.16}] [expr {$cy - $ring_y + 0.1}] [expr {$tap_x + 0.16}] [expr {$cy + $ring_y - 0.1}]
    rect via1 [expr {$tap_x - 0.13}] [expr {$cy - $ring_y + 0.3}] [expr {$tap_x + 0.13}] [expr {$cy + $ring_y - 0.3}]
    set tap [list [expr {$tap_x + $side * 0.13}] [expr {$cy - $ring_y + 0.2}] [expr {$tap_x - $side * 0.5}] [expr {$cy + $ring_y - 0.2}]]
    rect m2 {*}$tap

    set ::device($name) [dict create cx $cx cy $cy drain $drain source $source gate [list $gate_x $cy] tap $tap \
        top [expr {$cy + $ring_y + 1.3}] bottom [expr {$cy - $ring_y - 1.3}] \
        west [expr {$cx - $ring_x - 0.9}] east [expr {$cx + $ring_x + 0.9}]]
}

proc transistor_half_width {parameters {device nfet_01v8}} {
    expr {[dict get $parameters nf] * [finger_pitch $parameters sky130_fd_pr__$device] / 2.0 + 0.57 + 0.9}
}

proc transistor_half_height {parameters} {
    expr {[dict get $parameters w] / 2.0 + 0.785 + 1.3}
}

# TRANSISTOR WITH ITS RING
# nfet_01v8 or pfet_01v8 with the generator's own ring (p tap, or n tap in its n-well). Even stripes
# are the source, odd ones the drain, each taken up in metal 2 to a drain spine above the ring or down
# to a source spine below it, over the half of its stripe nearest that spine. The gate rows are
# strapped in metal 1 and leave on gate_side (w or e) to a via stack up to metal gate_top, and the
# ring is tied in metal 2 on the other side. The pfet's ring and gate rows sit 0.045 um further out.
proc fet {name device parameters x y gate_side {gate_top 3}} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    set pitch [finger_pitch $parameters sky130_fd_pr__$device]
    set side [expr {$gate_side eq "w" ? -1 : 1}]
    set tap_via [expr {$side < 0 ? "viagr" : "viagl"}]
    set outer [expr {$device eq "pfet_01v8" ? 0.045 : 0.0}]
    lassign [place $name sky130_fd_pr__$device [concat $parameters $tap_via 100] $x $y] cx cy

    set half [expr {$w / 2.0}]
    set diff [expr {$nf * $pitch / 2.0 + 0.145}]
    set ring_x [expr {$diff + 0.425}]
    set ring_y [expr {$half + 0.785 + $outer}]

    # A stripe under 0.8 um gets one centred cut, which its metal 1 must enclose.
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set toward [expr {$i % 2 ? 1 : -1}]
        if {$half >= 0.4} {
            rect m1 [expr {$xs - 0.145}] [expr {$cy - $toward * 0.1}] [expr {$xs + 0.145}] [expr {$cy + $toward * $half}]
            rect via1 [expr {$xs - 0.13}] $cy [expr {$xs + 0.13}] [expr {$cy + $toward * ($half - 0.1)}]
        } else {
            rect m1 [expr {$xs - 0.145}] [expr {$cy - 0.2}] [expr {$xs + 0.145}] [expr {$cy + 0.2}]
            rect via1 [expr {$xs - 0.13}] [expr {$cy - 0.13}] [expr {$xs + 0.13}] [expr {$cy + 0.13}]
        }
        rect m2 [expr {$xs - 0.13}] [expr {$cy - $toward * 0.2}] [expr {$xs + 0.13}] [expr {$cy + $toward * ($ring_y + 0.6)}]
    }
    set drain [list [expr {$cx - $diff - 0.1}] [expr {$cy + $ring_y + 0.5}] [expr {$cx + $diff + 0.1}] [expr {$cy + $ring_y + 1.3}]]
    set source [list [expr {$cx - $diff - 0.1}] [expr {$cy - $ring_y - 1.3}] [expr {$cx + $diff + 0.1}] [expr {$cy - $ring_y - 0.5}]]
    rect m2 {*}$drain
    rect m2 {*}$source

    # gate rows, joined outside the ring
    set row [expr {$half + 0.275 + $outer}]
    set last_finger [expr {$cx - $side * (($nf - 1) * $pitch / 2.0 + max(0.145, $l / 2.0))}]
    set gate_x [expr {$cx + $side * ($ring_x + 0.5)}]
    foreach y_row [list [expr {$cy + $row}] [expr {$cy - $row}]] {
        rect m1 [expr {$gate_x + $side * 0.2}] [expr {$y_row - 0.115}] $last_finger [expr {$y_row + 0.115}]
    }
    rect m1 [expr {$gate_x - 0.22}] [expr {$cy - $row - 0.115}] [expr {$gate_x + 0.22}] [expr {$cy + $row + 0.115}]
    via $gate_x $cy 1 $gate_top 0.32 [expr {max(0.6, $w - 1.0)}]

    # ring tie
    set tap_x [expr {$cx - $side * $ring_x}]
    rect m1 [expr {$tap_x - 0.16}] [expr {$cy - $ring_y + 0.1}] [expr {$tap_x + 0.16}] [expr {$cy + $ring_y - 0.1}]
    rect via1 [expr {$tap_x - 0.13}] [expr {$cy - $ring_y + 0.3}] [expr {$tap_x + 0.13}] [expr {$cy + $ring_y - 0.3}]
    set tap [list [expr {$tap_x + $side * 0.13}] [expr {$cy - $ring_y + 0.2}] [expr {$tap_x - $side * 0.5}] [expr {$cy + $ring_y - 0.2}]]
    rect m2 {*}$tap

    set ::device($name) [dict create cx $cx cy $cy drain $drain source $source gate [list $gate_x $cy] tap $tap \
        top [expr {$cy + $ring_y + 1.3}] bottom [expr {$cy - $ring_y - 1.3}] \
        west [expr {$cx - $ring_x - 0.9}] east [expr {$cx + $ring_x + 0.9}]]
}

proc fet_half_width {parameters {device nfet_01v8}} {
    expr {[dict get $parameters nf] * [finger_pitch $parameters sky130_fd_pr__$device] / 2.0 + 0.57 + 0.9}
}

proc fet_half_height {parameters {device nfet_01v8}} {
    expr {[dict get $parameters w] / 2.0 + 0.785 + ($device eq "pfet_01v8" ? 0.045 : 0.0) + 1.3}
}

# ROUTING
# Metal 3 drops from points on metal 3 to a metal 4 track at height y, which spans them all.
proc track {points y {width 0.5}} {
    set xs {}
    foreach {x y_point} $points {
        wire m3 $width [list $x $y_point $x $y]
        via $x $y 3 4
        lappend xs $x
    }
    wire m4 $width [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
}

# Joins a transistor's ring tie to one of its spines in metal 2.
proc tie {name key} {
    lassign [get $name tap] x1 y1 x2 y2
    lassign [get $name $key] s1 s2 s3 s4
    set low [expr {min($x1, $x2)}]
    set high [expr {max($x1, $x2)}]
    if {$low > [get $name cx]} {
        rect m2 $s3 $s2 $high $s4
    } else {
        rect m2 $low $s2 $s1 $s4
    }
    rect m2 $low [expr {min($y1, $s2)}] $high [expr {max($y2, $s4)}]
}

proc tap_point {name} {
    via [middle $name tap x] [middle $name tap y] 2 3 0.32 0.8
    return [list [middle $name tap x] [middle $name tap y]]
}

# Places a transistor with its outline's bottom at y.
proc stand {name device parameters x y side} {
    fet $name $device $parameters $x [expr {$y + [fet_half_height $parameters $device]}] $side
}

# Via from a metal 2 spine of a transistor up to metal 3 at x; returns the point.
proc point {name key x} {
    via $x [middle $name $key y] 2 3 0.32 0.5
    return [list $x [middle $name $key y]]
}

proc join_points {first second {width 0.5}} {
    wire m3 $width [list {*}$first [lindex $first 0] [lindex $second 1] {*}$second]
}

# Draws a pair mirrored about the centre line; the west one is name_w at -x, gate toward side_w.
proc mirrored {name_w name_e device parameters x y side_w} {
    set side_e [expr {$side_w eq "w" ? "e" : "w"}]
    stand $name_w $device $parameters [expr {-$x}] $y $side_w
    stand $name_e $device $parameters $x $y $side_e
}

# ISOLATED P-WELL
# Deep n-well over the region, an n-well ring over its edge (0.4 um out, 1.03 um in) and an n tap along
# the edge, brought up to metal 1 on the east side. The p-well inside is isolated from the substrate.
proc deep_well {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 + 1.03}]
    rect nwell [expr {$x1 - 0.4}] [expr {$y2 - 1.03}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x1 + 1.03}] [expr {$y2 + 0.4}]
    rect nwell [expr {$x2 - 1.03}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect nsd [expr {$a - 0.185}] [expr {$b - 0.185}] [expr {$c + 0.185}] [expr {$d + 0.185}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y1  [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y2 \
        $x1 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}]  $x2 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]] {
        rect nsc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    rect m1 [expr {$x2 - 0.145}] [expr {$y1 + 0.3}] [expr {$x2 + 0.145}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
}

# Copies everything drawn so far, mirrored about x = 0.
proc mirror_copy {} {
    box values -10000um -10000um 10000um 10000um
    select area
    lassign [select bbox] x1 y1 x2 y2
    copy e [grid [expr {-($x1 + $x2)}]]um
    sideways
    select clear
}

# TRANSISTORS WITH RISERS
# Every terminal of these devices ends in a riser toward a routing channel on one side of the device (dir 1
# for a channel above, -1 for one below). Drains and gates face the channel, and sources run to a spine on
# the far side and come round the ring on the source riser.

# Gate contact row and guard ring, each measured from the edge of the diffusion.
proc fet_offsets {device} {
    if {[string match *pfet* $device]} {
        return {0.32 0.83}
    }
    return {0.275 0.785}
}

# One source or drain stripe into metal 2, with a strip toward (1 up, -1 down) that ends at end.
proc stripe_strip {xs cy half toward end} {
    if {$half >= 0.4} {
        rect m1 [expr {$xs - 0.145}] [expr {$cy - $toward * 0.1}] [expr {$xs + 0.145}] [expr {$cy + $toward * $half}]
        rect via1 [expr {$xs - 0.13}] $cy [expr {$xs + 0.13}] [expr {$cy + $toward * ($half - 0.1)}]
        rect m2 [expr {$xs - 0.13}] [expr {$cy - $toward * 0.05}] [expr {$xs + 0.13}] $end
    } else {
        rect m1 [expr {$xs - 0.145}] [expr {$cy - $half}] [expr {$xs + 0.145}] [expr {$cy + $half}]
        rect via1 [expr {$xs - 0.13}] [expr {$cy - 0.13}] [expr {$xs + 0.13}] [expr {$cy + 0.13}]
        rect m2 [expr {$xs - 0.13}] [expr {$cy - $toward * 0.16}] [expr {$xs + 0.13}] $end
    }
}

# Ring tie in metal 1 and 2 on the side at tap_x, reaching 0.5 um outward (outward -1 west, 1 east).
proc ring_tie {tap_x cy ring_y outward} {
    rect m1 [expr {$tap_x - 0.16}] [expr {$cy - $ring_y + 0.1}] [expr {$tap_x + 0.16}] [expr {$cy + $ring_y - 0.1}]
    rect via1 [expr {$tap_x - 0.13}] [expr {$cy - $ring_y + 0.3}] [expr {$tap_x + 0.13}] [expr {$cy + $ring_y - 0.3}]
    rect m2 [expr {$tap_x - $outward * 0.13}] [expr {$cy - $ring_y + 0.2}] [expr {$tap_x + $outward * 0.5}] [expr {$cy + $ring_y - 0.2}]
}

# A single device of any finger count. Gate rows on both edges (short gates alternate their contacts) join
# outside the ring on gate_side and rise from there. tie is source (ring on the source riser), body (ring
# on a riser of its own) or none (an NMOS left to the substrate).
proc ringed_fet {name device parameters x y gate_side {tie source} {dir 1}} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    set pitch [finger_pitch $parameters $device]
    lassign [fet_offsets $device] pad_offset ring_offset
    set side [expr {$gate_side eq "w" ? -1 : 1}]
    set extra {}
    if {$tie ne "none"} {
        lappend extra [expr {$side < 0 ? "viagr" : "viagl"}] 100
    }
    lassign [place $name $device [concat $parameters $extra] $x $y] cx cy

    set half [expr {$w / 2.0}]
    set diff [expr {$nf * $pitch / 2.0 + 0.145}]
    set ring_x [expr {$diff + 0.425}]
    set ring_y [expr {$half + $ring_offset}]
    set near [expr {$cy + $dir * ($ring_y + 1.3)}]
    set back [expr {$cy - $dir * ($ring_y + 1.3)}]

    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set toward [expr {($i % 2 ? 1 : -1) * $dir}]
        stripe_strip $xs $cy $half $toward [expr {$cy + $toward * ($ring_y + 0.6)}]
    }
    # the drain spine covers the drain stripes only, to keep the drain light
    set first_drain [expr {$cx + (1 - $nf / 2.0) * $pitch}]
    set last_drain [expr {$cx + (($nf % 2 ? $nf : $nf - 1) - $nf / 2.0) * $pitch}]
    set drain_x [expr {($first_drain + $last_drain) / 2.0}]
    rect m2 [expr {$first_drain - 0.4}] [expr {$cy + $dir * ($ring_y + 0.5)}] [expr {$last_drain + 0.4}] $near

    # gate rows, joined outside the ring
    set row [expr {$half + $pad_offset}]
    set last_finger [expr {$cx - $side * (($nf - 1) * $pitch / 2.0 + max(0.145, $l / 2.0))}]
    set gate_x [expr {$cx + $side * ($ring_x + 0.5)}]
    foreach y_row [list [expr {$cy + $row}] [expr {$cy - $row}]] {
        rect m1 [expr {$gate_x + $side * 0.2}] [expr {$y_row - 0.115}] $last_finger [expr {$y_row + 0.115}]
    }
    rect m1 [expr {$gate_x - 0.22}] [expr {$cy - $row - 0.115}] [expr {$gate_x + 0.22}] [expr {$cy + $row + 0.115}]
    via $gate_x $cy 1 2 0.32 [expr {max(0.6, $w - 1.0)}]
    rect m2 [expr {$gate_x - 0.16}] $cy [expr {$gate_x + 0.16}] $near

    # ring tie, source spine and risers on the other side
    set tap_x [expr {$cx - $side * $ring_x}]
    set body_x {}
    if {$tie ne "none"} {
        ring_tie $tap_x $cy $ring_y [expr {-$side}]
    }
    if {$tie eq "body"} {
        set body_x [expr {$cx - $side * ($ring_x + 0.25)}]
        rect m2 [expr {$body_x - 0.25}] $cy [expr {$body_x + 0.25}] $near
        set source_x [expr {$cx - $side * ($ring_x + 1.15)}]
    } else {
        set source_x [expr {$cx - $side * ($ring_x + 0.75)}]
    }
    rect m2 [expr {$cx + $side * ($diff + 0.1)}] [expr {$cy - $dir * ($ring_y + 0.5)}] [expr {$source_x - $side * 0.25}] $back
    rect m2 [expr {$source_x - 0.25}] $back [expr {$source_x + 0.25}] $near

    set reach [list [expr {$gate_x + $side * 0.3}] [expr {$source_x - $side * 0.35}] [expr {$cx - $ring_x - 0.4}] [expr {$cx + $ring_x + 0.4}]]
    set ::device($name) [dict create cx $cx cy $cy near $near back $back \
        drain $drain_x gate $gate_x source $source_x body $body_x \
        west [tcl::mathfunc::min {*}$reach] east [tcl::mathfunc::max {*}$reach]]
}

# A row of equal units on one diffusion, each unit two fingers round its own drain stripe, so that every
# drain can leave for its own net. pattern lists {drain gate} for each unit, with {- -} for a dummy, whose
# drain and gate join the sources. Neighbouring units of one gate share a contact row, which rises from a
# source stripe inside it, or from the row's end for a lone unit there. tie joins the ring to the sources.
proc unit_row {name device unit pattern x y {tie 0} {dir 1}} {
    set w [dict get $unit w]
    set l [dict get $unit l]
    set units [llength $pattern]
    set nf [expr {2 * $units}]
    set parameters [list w $w l $l nf $nf]
    set pitch [finger_pitch $parameters $device]
    lassign [fet_offsets $device] pad_offset ring_offset
    set extra {}
    if {$tie} {
        lappend extra viagl 100
    }
    lassign [place $name $device [concat $parameters $extra] $x $y] cx cy

    set half [expr {$w / 2.0}]
    set diff [expr {$nf * $pitch / 2.0 + 0.145}]
    set ring_x [expr {$diff + 0.425}]
    set ring_y [expr {$half + $ring_offset}]
    set near [expr {$cy + $dir * ($ring_y + 1.3)}]
    set back [expr {$cy - $dir * ($ring_y + 1.3)}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }

    # drains toward the channel, sources and dummies to the spine
    set drains [dict create]
    foreach xs $stripes i [lsearch -all $stripes *] {
        set drain [expr {$i % 2 ? [lindex $pattern [expr {$i / 2}] 0] : "-"}]
        if {$drain eq "-"} {
            stripe_strip $xs $cy $half [expr {-$dir}] [expr {$cy - $dir * ($ring_y + 0.6)}]
        } else {
            stripe_strip $xs $cy $half $dir $near
            dict lappend drains $drain $xs
        }
    }

    # gate rows
    set gates [dict create]
    set y_row [expr {$cy + $dir * ($half + $pad_offset)}]
    set y_via [expr {$y_row + $dir * 0.4}]
    set first 0
    for {set u 0} {$u < $units} {incr u} {
        set gate [lindex $pattern $u 1]
        if {$gate eq "-"} {
            # dummy: its contact row drops onto its own drain stripe, which is on the sources. LVS drops a
            # dummy only when its gate is on that net too.
            set xs [lindex $stripes [expr {2 * $u + 1}]]
            rect m1 [expr {[lindex $stripes [expr {2 * $u}]] + 0.165}] [expr {$y_row - 0.115}] \
                [expr {[lindex $stripes [expr {2 * $u + 2}]] - 0.165}] [expr {$y_row + 0.115}]
            rect m1 [expr {$xs - 0.115}] [expr {$cy + $dir * ($half - 0.2)}] [expr {$xs + 0.115}] $y_row
            set first [expr {$u + 1}]
            continue
        }
        if {$u < $units - 1 && [lindex $pattern [expr {$u + 1}] 1] eq $gate} {
            continue
        }
        if {$u > $first} {
            set exit [expr {2 * $first + 2}]
        } elseif {$first == 0} {
            set exit 0
        } elseif {$u == $units - 1} {
            set exit $nf
        } else {
            error "$name: lone unit $u inside the row has no way out for its gate"
        }
        set low [expr {($first == 0 && $exit == 0) ? [lindex $stripes 0] - 0.145 : [lindex $stripes [expr {2 * $first}]] + 0.165}]
        set high [expr {($u == $units - 1 && $exit == $nf) ? [lindex $stripes end] + 0.145 : [lindex $stripes [expr {2 * $u + 2}]] - 0.165}]
        rect m1 $low [expr {$y_row - 0.115}] $high [expr {$y_row + 0.115}]
        set xs [lindex $stripes $exit]
        rect m1 [expr {$xs - 0.145}] [expr {$y_row - $dir * 0.115}] [expr {$xs + 0.145}] [expr {$y_via + $dir * 0.2}]
        rect via1 [expr {$xs - 0.13}] [expr {$y_via - 0.13}] [expr {$xs + 0.13}] [expr {$y_via + 0.13}]
        rect m2 [expr {$xs - 0.13}] [expr {$y_via - $dir * 0.16}] [expr {$xs + 0.13}] $near
        dict lappend gates $gate $xs
        set first [expr {$u + 1}]
    }

    # source spine, riser and ring tie on the west side
    set source_x [expr {$cx - $ring_x - 0.75}]
    if {$tie} {
        ring_tie [expr {$cx - $ring_x}] $cy $ring_y -1
    }
    rect m2 [expr {$source_x - 0.25}] [expr {$cy - $dir * ($ring_y + 0.5)}] [expr {$cx + $diff + 0.1}] $back
    rect m2 [expr {$source_x - 0.25}] $back [expr {$source_x + 0.25}] $near

    set ::device($name) [dict create cx $cx cy $cy near $near back $back \
        drains $drains gates $gates source $source_x \
        west [expr {$source_x - 0.35}] east [expr {$cx + $ring_x + 0.4}]]
}

# Half width of a unit row or a single device, for placing it before it is drawn.
proc row_half_width {device parameters {riser 1.2}} {
    set pitch [finger_pitch $parameters $device]
    expr {[dict get $parameters nf] * $pitch / 2.0 + 0.57 + $riser}
}

proc row_half_height {device parameters} {
    lassign [fet_offsets $device] pad_offset ring_offset
    expr {[dict get $parameters w] / 2.0 + $ring_offset + 1.3}
}

# ROUTING CHANNEL
# Horizontal metal 3 tracks, one a net. The tier below rises to them in metal 2 and the tier above comes
# down in metal 4, so that risers from the two tiers never meet.
proc channel {bottom nets {pitch 1.0}} {
    array unset ::track
    array unset ::track_span
    set y [expr {$bottom + 0.5}]
    foreach net $nets {
        set ::track($net) $y
        set ::track_span($net) {}
        set y [expr {$y + $pitch}]
    }
    set ::channel_top [expr {$y - $pitch + 0.5}]
    return $::channel_top
}

proc attach {net x y} {
    set track $::track($net)
    if {$y < $track} {
        rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $track
        via $x $track 2 3
    } else {
        set entry [expr {$::channel_top + 0.6}]
        rect m2 [expr {$x - 0.16}] $entry [expr {$x + 0.16}] [expr {max($y, $entry)}]
        via $x $entry 2 4 0.32 0.8
        rect m4 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $entry
        via $x $track 3 4
    }
    lappend ::track_span($net) $x
}

proc draw_tracks {} {
    foreach net [array names ::track] {
        set span $::track_span($net)
        if {[llength $span] == 0} {
            error "track $net has no connection"
        }
        set y $::track($net)
        rect m3 [expr {[tcl::mathfunc::min {*}$span] - 0.3}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$span] + 0.3}] [expr {$y + 0.25}]
    }
}

# Every drain, gate, source and body riser of a device drawn by ringed_fet or unit_row into its nets' tracks.
# nets maps drain, gate, source and body to net names for a fet.
proc attach_fet {name nets} {
    set y [get $name near]
    dict for {terminal net} $nets {
        attach $net [get $name $terminal] $y
    }
}

proc attach_row {name source} {
    set y [get $name near]
    foreach key {drains gates} {
        dict for {net places} [get $name $key] {
            foreach x $places {
                attach $net $x $y
            }
        }
    }
    attach $source [get $name source] $y
}

# KIT CELLS
# A standard cell from the kit's Magic views, its lower left corner at (x, y), with a tap cell on its west
# side for the well and substrate. Returns the cell's origin.
proc kit_cell {name cell x y} {
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    foreach part [list sky130_fd_sc_hd__tapvpwrvgnd_1 $cell] instance [list ${name}_tap $name] offset {0 0.46} {
        box values [grid [expr {$x + $offset}]]um [grid $y]um [grid [expr {$x + $offset}]]um [grid $y]um
        getcell $part
        identify $instance
    }
    select clear
    return [list [expr {$x + 0.46}] $y]
}

# Centre of a device whose channel side lies clear of the tracks, dir 1 below them and -1 above.
proc tier_y {device parameters dir} {
    if {$dir > 0} {
        return [expr {-0.6 - [row_half_height $device $parameters]}]
    }
    return [expr {$::channel_top + 1.0 + [row_half_height $device $parameters]}]
}

proc row_params {unit pattern} {
    concat $unit nf [expr {2 * [llength $pattern]}]
}

# The kit's inv_1 below the channel, its rails drawn out to the east. Returns the riser points of
# A, Y, VPWR and VGND.
proc inverter {name x y} {
    lassign [kit_cell $name sky130_fd_sc_hd__inv_1 $x $y] x y
    rect m1 [expr {$x + 1.38}] [expr {$y + 2.48}] [expr {$x + 2.4}] [expr {$y + 2.96}]
    rect m1 [expr {$x + 1.38}] [expr {$y - 0.24}] [expr {$x + 3.2}] [expr {$y + 0.24}]
    set points [list [expr {$x + 0.40}] [expr {$y + 1.195}] [expr {$x + 0.935}] [expr {$y + 1.9}] \
        [expr {$x + 2.1}] [expr {$y + 2.72}] [expr {$x + 2.9}] $y]
    foreach {px py} [lrange $points 0 3] {
        pin_via $px $py
    }
    foreach {px py} [lrange $points 4 7] {
        via $px $py 1 2
    }
    return $points
}

# li to metal 2 on a cell's pin.
proc pin_via {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
