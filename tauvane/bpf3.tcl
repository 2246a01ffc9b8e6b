# The trimmed, Q-enhanced third-order bandpass filter. The call runs the
# sizing, checks that the project's cells are drawn to it, and writes the
# filter as a schematic of those cells and the kit's devices. Its layout is
# not drawn yet, so it writes the symbol, the schematic and the netlist.

namespace eval tauvane::bpf3 {
    # Ports, in the symbol's order
    variable ports {
        {rfin in} {rfout out}
        {q0 in} {q1 in} {q2 in} {q3 in} {q4 in}
        {f0 in} {f1 in} {f2 in} {f3 in}
        {vdd inout} {vss inout}
    }

    # The resonators from input to output and their positions in the
    # sizing
    variable positions {end middle end}

    # The loop reference's devices that the sizing leaves to us, in um.
    # The PMOS mirror puts the wide device's drain about 0.6 V above its
    # source at tt and 27 C, where the sizing read it. The start-up path is
    # a long weak PMOS that lifts kick while the loop carries no current,
    # and kick then draws pbias down into the first diode.
    variable reference {
        pmos_w 80 pmos_l 1 pmos_ng 8
        pull_w 0.5 pull_l 10
        sense_w 2 sense_l 0.5
        start_w 1 start_l 0.5
    }

    # MIM sides snap to twice the drawing grid, so that the kit's generator,
    # which centres a MIM on its origin, keeps its edges on the grid
    variable mim_step 0.02
}

proc tauvane::bpf3 {name args} {
    set command tauvane::bpf3
    check_cell_name $command $name
    set sizing [size::run $command $args]
    bpf3::check_cells $command $sizing
    set cell [bpf3::netlist $name $sizing]
    return [emit $cell {} {}]
}

# Cells
#
# The filter instances xcp, qdac, ftrim and lres as the project draws them.
# Each must be built and match the sizing, or the filter would be sized
# for parts it does not hold.
proc tauvane::bpf3::cell_lines {command cell} {
    set path [file join [tauvane::build_dir] spice $cell.spice]
    if {[catch {open $path} channel]} {
        error "$command: cell $cell is not built ($path); draw the primitives first"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# A device line's instance parameters as a dict, with sizes in um
proc tauvane::bpf3::device_parameters {command cell lines device} {
    foreach line $lines {
        if {[string match -nocase "$device *" $line]} {
            set values [dict create]
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                if {[regexp {^([0-9.eE+-]+)u$} $value - number]} {
                    set value $number
                }
                dict set values $key $value
            }
            return $values
        }
    }
    error "$command: cell $cell has no device $device"
}

proc tauvane::bpf3::check_cells {command sizing} {
    set wanted {}

    set pair [dict get $sizing pair]
    lappend wanted xcp XM1 w [dict get $sizing pair_width]
    lappend wanted xcp XM1 l [dict get $pair l]
    lappend wanted xcp XM1 ng [dict get $pair fingers]

    set mirror [dict get $sizing mirror]
    set base [dict get $mirror base]
    lappend wanted qdac XM0 w [dict get $mirror unit_w]
    lappend wanted qdac XM0 l [dict get $tauvane::size::tail l]
    lappend wanted qdac XMB ng $base
    lappend wanted qdac XMB w [expr {$base * [dict get $mirror unit_w]}]
    set defaults [tauvane::size::defaults $tauvane::mirror::spec]
    lappend wanted qdac XMR w [expr {[dict get $defaults refw] * [dict get $defaults reffingers]}]

    lappend wanted ftrim XCP0_0 w [dict get $sizing side]
    lappend wanted ftrim XCP0_0 l [dict get $sizing side]

    set spiral [dict get $sizing model options]
    lappend wanted lres XL1 w [dict get $spiral width]
    lappend wanted lres XL1 s [dict get $spiral spacing]
    lappend wanted lres XL1 d [dict get $spiral diameter]
    lappend wanted lres XL1 nr_r [dict get $spiral turns]

    set read [dict create]
    foreach {cell device key value} $wanted {
        if {![dict exists $read $cell]} {
            dict set read $cell [cell_lines $command $cell]
        }
        set found [device_parameters $command $cell [dict get $read $cell] $device]
        if {![dict exists $found $key]} {
            error "$command: device $device of cell $cell has no $key"
        }
        set drawn [dict get $found $key]
        if {![string is double -strict $drawn] || abs($drawn - $value) > 1e-6 * max(1.0, abs($value))} {
            error "$command: cell $cell has $key=$drawn on $device, but the sizing needs [format %g $value]; draw it again to the sizing"
        }
    }
}

# Netlist
#
# Each resonator is a spiral from X to Y with its tap on vdd, a pair across
# X and Y with its tail from a Q mirror, an f0 bank and a fixed MIM across
# X and Y, and a balancing MIM from Y to vss that matches the coupling on X.
# Each tap has its own decoupling to vss beside its spiral.
proc tauvane::bpf3::netlist {name sizing} {
    variable ports
    variable positions
    set devices {}

    set coupling [dict get $sizing coupling]
    set fixed [dict get $sizing layout fixed]
    set decoupling [dict get $sizing decoupling]
    foreach position $positions index {1 2 3} {
        set x x$index
        set y y$index
        lappend devices \
            [dict create name xl$index cell lres pins [dict create la $x lb $y lc vdd] row_start 1] \
            [dict create name xp$index cell xcp pins [dict create d1 $x d2 $y s tail$index vss vss]] \
            [dict create name xq$index cell qdac pins [dict create iref iref$index \
                q0 q0 q1 q1 q2 q2 q3 q3 q4 q4 out tail$index vdd vdd vss vss]] \
            [dict create name xb$index cell ftrim pins [dict create p $x n $y \
                f0 f0 f1 f1 f2 f2 f3 f3 vss vss]]
        lappend devices {*}[mim CF$index $x $y [dict get $fixed $position]] \
            {*}[mim CB$index $y vss [lindex [dict get $sizing positions $position] 1]]
    }

    # Inverters, top plates on the ports
    set inverters [concat [mim CI1 rfin x1 [dict get $coupling C01]] \
        [mim CC1 x1 x2 [dict get $coupling C12]] \
        [mim CC2 x2 x3 [dict get $coupling C12]] \
        [mim CI2 rfout x3 [dict get $coupling C01]]]
    lset inverters 0 [dict merge [lindex $inverters 0] {row_start 1}]
    lappend devices {*}$inverters

    # Tap decoupling
    set mos [dict get $decoupling mos]
    set plate [dict get $decoupling mim]
    foreach index {1 2 3} {
        lappend devices [dict create name MD$index model sg13_lv_nmos \
            pins [dict create D vss G vdd S vss B vss] \
            w [dict get $mos w] l [dict get $mos l] ng [dict get $mos ng] row_start 1]
        for {set k 0} {$k < [dict get $plate count]} {incr k} {
            lappend devices [dict create name CD${index}_$k model cap_cmim \
                pins [dict create PLUS vdd MINUS vss] w [dict get $plate w] l [dict get $plate l]]
        }
    }

    lappend devices {*}[reference_devices $sizing]
    return [dict create name $name ports $ports devices $devices]
}

# Square MIMs of a capacitance at tt, from the sizing's area and edge
# capacitance, top plate first. Magic's cap_cmim generator clips a side
# above gen.mim_largest with only a message, so a larger capacitance is
# split into equal squares, named NAME_0 and on.
proc tauvane::bpf3::mim {name top bottom capacitance} {
    variable mim_step
    set largest [tauvane::rules::get gen.mim_largest]
    for {set count 1} {[mim_side [expr {$capacitance / $count}]] > $largest} {incr count} {}
    set side [format %.2f [expr {round([mim_side [expr {$capacitance / $count}]] / $mim_step) * $mim_step}]]
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        lappend devices [dict create name [expr {$count == 1 ? $name : "${name}_$k"}] model cap_cmim \
            pins [dict create PLUS $top MINUS $bottom] w $side l $side]
    }
    return $devices
}

proc tauvane::bpf3::mim_side {capacitance} {
    set area [dict get $tauvane::size::mim area]
    set perimeter [expr {4 * [dict get $tauvane::size::mim edge]}]
    return [expr {(sqrt($perimeter ** 2 + 4 * $area * $capacitance) - $perimeter) / (2 * $area)}]
}

# Reference
#
# A plain reference is an rppd from vdd into each mirror's diode. The
# constant-gm loop puts the wide device and its rppd beside the first
# mirror's diode, and its PMOS mirror feeds that diode and one more output
# into each other mirror's diode.
proc tauvane::bpf3::reference_devices {sizing} {
    variable reference
    set kind [dict get $sizing reference]
    if {$kind ni {plain loop}} {
        error "tauvane::bpf3: the sizing chose an unknown reference '$kind'"
    }
    set chosen [dict get $sizing references $kind]
    set mirror [tauvane::size::defaults $tauvane::mirror::spec]
    set length [dict get $tauvane::size::tail l]
    set devices {}
    switch -- $kind {
        plain {
            foreach index {1 2 3} {
                lappend devices [resistor R$index vdd iref$index [dict get $chosen length]]
            }
            lset devices 0 [dict merge [lindex $devices 0] {row_start 1}]
        }
        loop {
            set ratio [dict get $chosen ratio]
            set fingers [expr {$ratio * [dict get $mirror reffingers]}]
            dict with reference {}
            lappend devices \
                [dict create name MW model sg13_lv_nmos pins [dict create D pbias G iref1 S wide B vss] \
                    w [expr {$fingers * [dict get $mirror refw]}] l $length ng $fingers row_start 1] \
                [resistor R wide vss [dict get $chosen length]] \
                [dict create name MP0 model sg13_lv_pmos pins [dict create D pbias G pbias S vdd B vdd] \
                    w $pmos_w l $pmos_l ng $pmos_ng]
            foreach index {1 2 3} {
                lappend devices [dict create name MP$index model sg13_lv_pmos \
                    pins [dict create D iref$index G pbias S vdd B vdd] w $pmos_w l $pmos_l ng $pmos_ng]
            }
            lappend devices \
                [dict create name MS1 model sg13_lv_pmos pins [dict create D kick G vss S vdd B vdd] \
                    w $pull_w l $pull_l ng 1] \
                [dict create name MS2 model sg13_lv_nmos pins [dict create D kick G iref1 S vss B vss] \
                    w $sense_w l $sense_l ng 1] \
                [dict create name MS3 model sg13_lv_nmos pins [dict create D pbias G kick S iref1 B vss] \
                    w $start_w l $start_l ng 1]
        }
    }
    return $devices
}

proc tauvane::bpf3::resistor {name plus minus length} {
    return [dict create name $name model rppd pins [dict create P $plus M $minus] \
        parameters [dict create w [dict get $tauvane::size::reference rppd_w]u l ${length}u b 0 body vss]]
}
