# Matched transistor pair. The two devices A and B are split into units of
# two fingers that share a drain, placed in one row in common-centroid
# (ABBA) or interdigitated (AB) order, with dummy fingers at both ends and a
# ptap guard ring. Drains and the common source run on Metal3 buses
# across the row, the gates on two Metal3 buses above it; with -cross each
# gate bus is strapped on Metal4 to the other device's drain bus.

namespace eval tauvane::pair {
    variable spec {
        -dev     {{choice {sg13_lv_nmos}} sg13_lv_nmos}
        -cross   {flag 0}
        -style   {{choice {centroid interdigit}} centroid}
        -dummies {count 2}
        -ring    {{choice {ptap}} ptap}
        -w       {posreal 5}
        -l       {posreal 0.13}
        -fingers {posint 16}
    }

    # Fingers in one unit, and the least finger width that leaves room for
    # the three buses over the source and drain strips.
    variable unit_fingers 2
    variable min_width 2.0
    variable min_length 0.13

    # Drawing choices, in um: extra space between units, the largest source
    # and drain bus, the gate buses and their distance from the row, the
    # cross straps, the ring and its distance, and the dummy ties
    variable drawing {
        unit_margin   0.09
        bus_height    1.2
        gate_bus      0.5
        gate_bus_gap  0.3
        strap         0.5
        strap_margin  1.0
        ring_width    0.5
        ring_margin   1.2
        tie           0.26
    }
}

proc tauvane::pair {name args} {
    set command tauvane::pair
    check_cell_name $command $name
    set options [parse_options $command $pair::spec $args]
    pair::check $command $options
    set cell [pair::netlist $name $options]
    return [emit $cell [list tauvane::pair::layout $options]]
}

# Options

proc tauvane::pair::check {command options} {
    variable unit_fingers
    variable min_width
    variable min_length
    dict with options {}

    if {$w < $min_width} {
        error "$command: option -w must be at least $min_width um, not '$w'"
    }
    if {$l < $min_length} {
        error "$command: option -l must be at least $min_length um, not '$l'"
    }
    foreach {option value} [list -w $w -l $l] {
        set grid [rule grid]
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "$command: option $option must be a multiple of $grid um, not '$value'"
        }
    }
    set step [expr {$style eq "centroid" ? 2 * $unit_fingers : $unit_fingers}]
    if {$fingers % $step != 0} {
        error "$command: option -fingers must be a multiple of $step for -style $style, not '$fingers'"
    }
}

# Unit order along the row, A for the first device and B for the second.
proc tauvane::pair::order {options} {
    variable unit_fingers
    set units [expr {[dict get $options fingers] / $unit_fingers}]
    set pattern [expr {[dict get $options style] eq "centroid" ? {A B B A} : {A B}}]
    set order {}
    while {[llength $order] < 2 * $units} {
        lappend order {*}$pattern
    }
    return $order
}

# Netlist

proc tauvane::pair::netlist {name options} {
    dict with options {}
    set ports {{d1 inout} {d2 inout}}
    if {$cross} {
        set gate1 d2
        set gate2 d1
    } else {
        set gate1 g1
        set gate2 g2
        lappend ports {g1 in} {g2 in}
    }
    lappend ports {s inout} {vss inout}

    set total [expr {$w * $fingers}]
    set devices [list \
        [list name M1 model $dev w $total l $l ng $fingers pins [list D d1 G $gate1 S s B vss]] \
        [list name M2 model $dev w $total l $l ng $fingers pins [list D d2 G $gate2 S s B vss]]]
    if {$dummies > 0} {
        set width [expr {$w * $dummies}]
        foreach side {L R} {
            lappend devices [list name MD$side model $dev w $width l $l ng $dummies \
                pins {D vss G vss S vss B vss}]
        }
    }
    return [dict create name $name ports $ports devices $devices]
}

# Layout

# Geometry of the kit's MOS generator with a top gate contact, measured
# from the lower-left corner of its bounding box.
proc tauvane::pair::device_geometry {options} {
    dict with options {}
    set bottom [rule gate.extension]
    set pitch [expr {$l + 2 * [rule gen.gate_to_contact]}]
    return [dict create \
        pitch $pitch \
        strip_bottom [expr {$bottom + [rule gen.strip_inset]}] \
        strip_top [expr {$bottom + $w - [rule gen.strip_inset]}] \
        bar_bottom [expr {$bottom + $w + [rule gen.bar_metal2]}] \
        bar_metal1 [expr {$bottom + $w + [rule gen.bar_metal1]}] \
        pad_half [expr {$pitch / 2 + [rule gen.pad_half]}] \
        edge [rule gen.diff_edge] \
        height [expr {$bottom + $w + [rule gen.top]}]]
}

proc tauvane::pair::rule {name} {
    return [tauvane::rules::get $name]
}

proc tauvane::pair::make_device {options count} {
    dict with options {}
    return [magic::gencell_makecell sg13g2::$dev w $w l $l nf $count m 1 \
        guard 0 topc 1 botc 0 conn_gates 1 doports 0]
}

proc tauvane::pair::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tauvane::pair::pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Place a device cell with its lower-left corner at x, y; return the x of
# its centre line.
proc tauvane::pair::place {cell instance x y height} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    lassign [box values] x1 y1 x2 y2
    set drawn [expr {$y2 - $y1}]
    if {abs($drawn - $height) > [rule grid]} {
        error "tauvane::pair: the kit generator drew $cell [format %.3f $drawn] um high, expected $height um"
    }
    return [expr {($x1 + $x2) / 2.0}]
}

proc tauvane::pair::layout {options} {
    variable drawing
    variable unit_fingers
    dict with options {}
    dict with drawing {}
    set geometry [device_geometry $options]
    dict with geometry {}

    set gap [tauvane::rules::snap [expr {[rule activ.space] + $unit_margin}]]
    set unit_width [expr {2 * $pitch + 2 * $edge}]
    set dummy_width [expr {$dummies * $pitch + 2 * $edge}]
    set metal_space [rule metal.wide.space]

    # Row of units with dummies at both ends
    set unit [make_device $options $unit_fingers]
    set x 0.0
    set centres {}
    set dummy_centres {}
    if {$dummies > 0} {
        set dummy [make_device $options $dummies]
        lappend dummy_centres [place $dummy DL $x 0 $height]
        set x [expr {$x + $dummy_width + $gap}]
    }
    set count {A 0 B 0}
    foreach device [order $options] {
        set index [dict get $count $device]
        dict incr count $device
        lappend centres [list $device [place $unit $device$index $x 0 $height]]
        set x [expr {$x + $unit_width + $gap}]
    }
    if {$dummies > 0} {
        lappend dummy_centres [place $dummy DR $x 0 $height]
        set x [expr {$x + $dummy_width}]
    } else {
        set x [expr {$x - $gap}]
    }
    set row_right $x

    # Buses over the source and drain strips: s at the bottom, then d1, d2
    set span [expr {$strip_top - $strip_bottom - 2 * [rule via.endcap]}]
    set bus [expr {min($bus_height, [tauvane::rules::floor [expr {($span - 2 * $metal_space) / 3}]])}]
    set y1 [expr {$strip_bottom + [rule via.endcap]}]
    set buses [dict create]
    foreach net {s d1 d2} {
        dict set buses $net [list $y1 [expr {$y1 + $bus}]]
        set y1 [expr {$y1 + $bus + $metal_space}]
    }

    # Gate buses above the row: the gate of A, then the gate of B
    set y1 [expr {$height + $gate_bus_gap}]
    foreach net {ga gb} {
        dict set buses $net [list $y1 [expr {$y1 + $gate_bus}]]
        set y1 [expr {$y1 + $gate_bus + $metal_space}]
    }
    set top [expr {$y1 - $metal_space}]

    # Cross straps sit beyond the dummies, one at each end
    set left [expr {-$strap_margin - $strap}]
    set right [expr {$row_right + $strap_margin + $strap}]
    dict for {net range} $buses {
        lassign $range b1 b2
        rect metal3 $left $b1 $right $b2
    }

    # Source and drain strips to their buses, gates up to their bus
    foreach entry $centres {
        lassign $entry device centre
        set drain [expr {$device eq "A" ? "d1" : "d2"}]
        set gate [expr {$device eq "A" ? "ga" : "gb"}]
        foreach {offset net} [list [expr {-$pitch}] $drain 0 s $pitch $drain] {
            via2 [expr {$centre + $offset}] [dict get $buses $net]
        }
        lassign [dict get $buses $gate] g1 g2
        rect metal2 [expr {$centre - $pad_half}] $bar_bottom [expr {$centre + $pad_half}] $g2
        via2 $centre [list $g1 $g2]
    }

    # Dummies: every terminal down or up to the ring on Metal1
    set ring_bottom [expr {-$ring_margin}]
    set ring_top [expr {$top + $ring_margin}]
    set half [expr {$tie / 2}]
    foreach centre $dummy_centres {
        for {set k 0} {$k <= $dummies} {incr k} {
            set cx [expr {$centre + ($k - $dummies / 2.0) * $pitch}]
            rect metal1 [expr {$cx - $half}] $ring_bottom [expr {$cx + $half}] $strip_top
        }
        rect metal1 [expr {$centre - $half}] $bar_metal1 [expr {$centre + $half}] $ring_top

        # The gate bar of a one-finger dummy is below the Metal2 area rule
        set bar [expr {max($dummies * $pitch, 2 * $pad_half) / 2}]
        rect metal2 [expr {$centre - $bar}] $bar_bottom [expr {$centre + $bar}] $height
    }

    # Cross-coupling straps on Metal4
    if {$cross} {
        strap [expr {$left + $strap / 2}] [dict get $buses d2] [dict get $buses ga] $strap
        strap [expr {$right - $strap / 2}] [dict get $buses d1] [dict get $buses gb] $strap
    }

    # Guard ring
    ring [expr {$left - $ring_margin}] $ring_bottom [expr {$right + $ring_margin}] $ring_top $ring_width

    # Ports on the buses and the ring
    set label_x [expr {$left + $strap + $metal_space}]
    set label_width [rule metal.width]
    set labels {d1 d1 d2 d2 s s}
    if {!$cross} {
        lappend labels g1 ga g2 gb
    }
    foreach {net bus_net} $labels {
        lassign [dict get $buses $bus_net] b1 b2
        pin $net metal3 $label_x $b1 [expr {$label_x + $label_width}] $b2
    }
    pin vss metal1 $label_x [expr {$ring_bottom - $label_width}] [expr {$label_x + $label_width}] $ring_bottom
}

# A Via2 on a Metal2 strip, centred on x, inside a bus's y range.
proc tauvane::pair::via2 {x range} {
    lassign $range y1 y2
    set half [expr {[rule via.size] / 2 + [rule via.enc]}]
    set inset [rule via.endcap]
    rect via2 [expr {$x - $half}] [expr {$y1 + $inset}] [expr {$x + $half}] [expr {$y2 - $inset}]
}

# A Metal4 strap from one bus to another, with a Via3 on each.
proc tauvane::pair::strap {x from to width} {
    set half [expr {$width / 2.0}]
    set inset [rule via.endcap]
    lassign $from f1 f2
    lassign $to t1 t2
    rect metal4 [expr {$x - $half}] [expr {min($f1, $t1)}] [expr {$x + $half}] [expr {max($f2, $t2)}]
    foreach range [list $from $to] {
        lassign $range y1 y2
        rect via3 [expr {$x - $half + $inset}] [expr {$y1 + $inset}] [expr {$x + $half - $inset}] [expr {$y2 - $inset}]
    }
}

# A closed ptap ring of the given width whose inner edge is the given box.
# Magic fills the contact strips with cuts and adds the pSD implant.
proc tauvane::pair::ring {x1 y1 x2 y2 width} {
    set contact [rule cont.size]
    set inset [expr {($width - $contact) / 2}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach side [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]] {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set cx1 [expr {$ox1 + $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy2 [expr {$oy2 - $inset}]
    rect psc $cx1 $cy1 $cx2 [expr {$cy1 + $contact}]
    rect psc $cx1 [expr {$cy2 - $contact}] $cx2 $cy2
    rect psc $cx1 $cy1 [expr {$cx1 + $contact}] $cy2
    rect psc [expr {$cx2 - $contact}] $cy1 $cx2 $cy2
}
