# Matched transistor pair. The two devices A and B are split into units of
# two fingers that share a drain, placed in one row in common-centroid
# (ABBA) or interdigitated (AB) order, with dummy fingers at both ends and a
# ptap guard ring. The source bus runs along the row's centre line on Metal3
# between the drain buses, d1 below and d2 above, and the gate buses run
# above the row for A and below it for B; with -cross each gate bus is
# strapped on Metal4 to the neighbouring drain bus.

namespace eval tauvane::pair {
    namespace path ::tauvane::draw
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

    # Fingers in one unit, the least finger width that leaves room for the
    # three buses over the source and drain strips, and the most fingers of
    # a device, which keeps the row under about 110 um
    variable unit_fingers 2
    variable min_width 2.0
    variable min_length 0.13
    variable max_fingers 128

    # The longest gate: from 0.45 um on, the kit generator's Metal2 gate
    # bar, which the units use, lies under the Metal2 space from the strips
    variable max_length 0.4

    # Drawing choices, in um: extra space between units, the largest source
    # and drain bus, the gate buses and their distance from the row, the
    # cross straps and their distance from the row, the ring and its
    # distance from the buses, and the dummy ties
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
    variable max_length
    variable max_fingers
    dict with options {}

    if {$w < $min_width} {
        error "$command: option -w must be at least $min_width um, not '$w'"
    }
    if {$l < $min_length} {
        error "$command: option -l must be at least $min_length um, not '$l'"
    }
    if {$l > $max_length} {
        error "$command: option -l must be at most $max_length um, not '$l'"
    }
    foreach {option value} [list -w $w -l $l] {
        set grid [rule grid]
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "$command: option $option must be a multiple of $grid um, not '$value'"
        }
    }
    if {$fingers > $max_fingers} {
        error "$command: option -fingers must be at most $max_fingers, not '$fingers'"
    }
    set step [expr {$style eq "centroid" ? 2 * $unit_fingers : $unit_fingers}]
    if {$fingers % $step != 0} {
        error "$command: option -fingers must be a multiple of $step for -style $style, not '$fingers'"
    }
}

# Unit order along the row, A for the first device and B for the second.
# In common-centroid order the left half of the row repeats A B B A and the
# right half B A A B, so that a row of two or more blocks starts with A and
# ends with B and each device has one unit beside a dummy.
proc tauvane::pair::order {options} {
    variable unit_fingers
    set units [expr {[dict get $options fingers] / $unit_fingers}]
    if {[dict get $options style] ne "centroid"} {
        return [lrepeat $units A B]
    }
    set blocks [expr {$units / 2}]
    set order {}
    for {set k 0} {$k < $blocks} {incr k} {
        lappend order {*}[expr {2 * $k < $blocks ? {A B B A} : {B A A B}}]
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
#
# The layout is drawn in steps that share one plan: place the row, draw the
# buses, connect the units, tie the dummies, strap the gates and close the
# ring. The plan holds every coordinate, with the units' lower edge at y = 0.

proc tauvane::pair::layout {options} {
    set plan [plan $options]
    set plan [place_row $options $plan]
    draw_buses $plan
    connect_units $plan
    tie_dummies $options $plan
    if {[dict get $options cross]} {
        draw_straps $plan
    }
    draw_ring $plan
    draw_pins $options $plan
}

# Geometry of the kit's MOS generator and of the pair around it. Units and
# dummies have gate contacts at both ends, so that the gate of A can leave
# upwards and the gate of B downwards from identical cells, and so that the
# row looks the same from d1 below as from d2 above.
proc tauvane::pair::plan {options} {
    variable drawing
    dict with options {}
    dict with drawing {}

    set contact [rule gen.top]
    set pitch [expr {$l + 2 * [rule gen.gate_to_contact]}]
    set edge [rule gen.diff_edge]
    set active_bottom $contact
    set active_top [expr {$contact + $w}]
    set plan [dict create \
        pitch $pitch \
        pad_half [expr {$pitch / 2 + [rule gen.pad_half]}] \
        height [expr {$w + 2 * $contact}] \
        strip_bottom [expr {$active_bottom + [rule gen.strip_inset]}] \
        strip_top [expr {$active_top - [rule gen.strip_inset]}] \
        top_bar_metal2 [expr {$active_top + [rule gen.bar_metal2]}] \
        top_bar_metal1 [expr {$active_top + [rule gen.bar_metal1]}] \
        bottom_bar_metal2 [expr {$active_bottom - [rule gen.bar_metal2]}] \
        bottom_bar_metal1 [expr {$active_bottom - [rule gen.bar_metal1]}] \
        unit_width [expr {2 * $pitch + 2 * $edge}] \
        dummy_width [expr {$dummies * $pitch + 2 * $edge}] \
        gap [tauvane::rules::snap [expr {[rule activ.space] + $unit_margin}]] \
        space [rule metal.wide.space]]
    dict with plan {}

    # Drain buses mirrored about the source bus, which sits on the row's
    # centre line, so that d1 and d2 see the same neighbours
    set inset [rule via.endcap]
    set span [expr {$strip_top - $strip_bottom - 2 * $inset}]
    set bus [tauvane::rules::floor [expr {min($bus_height, ($span - 2 * $space) / 3)}]]
    set bus [expr {2 * [tauvane::rules::floor [expr {$bus / 2}]]}]
    set centre [tauvane::rules::floor [expr {$height / 2}]]
    set s1 [expr {$centre - $bus / 2}]
    set s2 [expr {$centre + $bus / 2}]
    dict set plan buses s [list $s1 $s2]
    dict set plan buses d1 [list [expr {$s1 - $space - $bus}] [expr {$s1 - $space}]]
    dict set plan buses d2 [list [expr {$s2 + $space}] [expr {$s2 + $space + $bus}]]

    # Gate of A above the row, gate of B below it
    dict set plan buses ga [list [expr {$height + $gate_bus_gap}] [expr {$height + $gate_bus_gap + $gate_bus}]]
    dict set plan buses gb [list [expr {-$gate_bus_gap - $gate_bus}] [expr {-$gate_bus_gap}]]
    dict set plan ring_bottom [expr {-$gate_bus_gap - $gate_bus - $ring_margin}]
    dict set plan ring_top [expr {$height + $gate_bus_gap + $gate_bus + $ring_margin}]
    return $plan
}

proc tauvane::pair::make_device {options count} {
    dict with options {}
    return [device $dev $w $l $count]
}

# Row of units with a dummy at each end; adds the centres of the units and
# dummies and the row's extent to the plan
proc tauvane::pair::place_row {options plan} {
    variable drawing
    variable unit_fingers
    dict with plan {}
    set strap [dict get $drawing strap]
    set strap_margin [dict get $drawing strap_margin]
    set dummies [dict get $options dummies]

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

    # Cross straps sit beyond the row, one at each end
    dict set plan centres $centres
    dict set plan dummy_centres $dummy_centres
    dict set plan left [expr {-$strap_margin - $strap}]
    dict set plan right [expr {$x + $strap_margin + $strap}]
    return $plan
}

proc tauvane::pair::draw_buses {plan} {
    dict for {net range} [dict get $plan buses] {
        lassign $range y1 y2
        rect metal3 [dict get $plan left] $y1 [dict get $plan right] $y2
    }
}

# Each unit shares its drain: the middle strip goes to the device's drain
# bus, the outer strips to s, and the gate leaves through the unit's top
# contact for A and its bottom contact for B
proc tauvane::pair::connect_units {plan} {
    dict with plan {}
    foreach entry $centres {
        lassign $entry device centre
        set drain [expr {$device eq "A" ? "d1" : "d2"}]
        foreach {offset net} [list [expr {-$pitch}] s 0 $drain $pitch s] {
            via2 [expr {$centre + $offset}] [dict get $buses $net]
        }
        if {$device eq "A"} {
            lassign [dict get $buses ga] g1 g2
            rect metal2 [expr {$centre - $pad_half}] $top_bar_metal2 [expr {$centre + $pad_half}] $g2
        } else {
            lassign [dict get $buses gb] g1 g2
            rect metal2 [expr {$centre - $pad_half}] $g1 [expr {$centre + $pad_half}] $bottom_bar_metal2
        }
        via2 $centre [list $g1 $g2]
    }
}

# Every strip of a dummy runs on Metal1 across both of its gate bars, and
# each bar goes straight to the ring, up from the top and down from the
# bottom
proc tauvane::pair::tie_dummies {options plan} {
    variable drawing
    dict with plan {}
    set dummies [dict get $options dummies]
    set half [expr {[dict get $drawing tie] / 2}]
    foreach centre $dummy_centres {
        tie_strips $centre $dummies $pitch 0 $height \
            [list $bottom_bar_metal1 $top_bar_metal1] [dict get $drawing tie]
        rect metal1 [expr {$centre - $half}] $ring_bottom [expr {$centre + $half}] $bottom_bar_metal1
        rect metal1 [expr {$centre - $half}] $top_bar_metal1 [expr {$centre + $half}] $ring_top

        # The gate bars of a one-finger dummy are below the Metal2 area rule
        set bar [expr {max($dummies * $pitch, 2 * $pad_half) / 2}]
        rect metal2 [expr {$centre - $bar}] $top_bar_metal2 [expr {$centre + $bar}] $height
        rect metal2 [expr {$centre - $bar}] 0 [expr {$centre + $bar}] $bottom_bar_metal2
    }
}

# Cross-coupling straps on Metal4: d2 to the gate of A at the left end, d1
# to the gate of B at the right end. Each joins neighbouring buses, so the
# two are equally long and cross no other bus.
proc tauvane::pair::draw_straps {plan} {
    variable drawing
    set width [dict get $drawing strap]
    set buses [dict get $plan buses]
    strap [expr {[dict get $plan left] + $width / 2}] [dict get $buses d2] [dict get $buses ga] $width
    strap [expr {[dict get $plan right] - $width / 2}] [dict get $buses d1] [dict get $buses gb] $width
}

proc tauvane::pair::draw_ring {plan} {
    variable drawing
    set margin [dict get $drawing ring_margin]
    ring [expr {[dict get $plan left] - $margin}] [dict get $plan ring_bottom] \
        [expr {[dict get $plan right] + $margin}] [dict get $plan ring_top] \
        [dict get $drawing ring_width]
}

# Ports on the buses and the ring
proc tauvane::pair::draw_pins {options plan} {
    variable drawing
    dict with plan {}
    set x1 [expr {$left + [dict get $drawing strap] + $space}]
    set x2 [expr {$x1 + [rule metal.width]}]
    set labels {d1 d1 d2 d2 s s}
    if {![dict get $options cross]} {
        lappend labels g1 ga g2 gb
    }
    foreach {net bus_net} $labels {
        lassign [dict get $buses $bus_net] y1 y2
        pin $net metal3 $x1 $y1 $x2 $y2
    }
    pin vss metal1 $x1 [expr {$ring_bottom - [rule metal.width]}] $x2 $ring_bottom
}
