# Sizes and figures of the f0 bank, and the check of its on-state capacitance

source [file join [file dirname [file normalize [info script]]] bench_reading.tcl]

namespace eval capbank_check {
    # Area and edge capacitance of cap_cmim at the typical corner, in fF
    # per um2 and fF per um: cap_carea of cornerCAP.lib and CJSW of
    # cmim_core in capacitors_mod.lib
    variable area_ff 1.5
    variable edge_ff 0.04

    # With every bit on, the switches add about 0.1 % in series and the
    # wiring 1.6 % in parallel. 3 % holds both and refuses a factor of 2.
    variable tolerance_pct 3

    namespace path ::bench_reading
    variable number $::bench_reading::number
}

# Unit side lengths and code bits of the bank, from the MIM lines of its
# netlist. Every unit must have the same w and l, bit k must have 2^k
# units on each side, and no unit may carry m.
proc capbank_check::netlist_sizes {text} {
    set units {}
    set sides {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {"cap_cmim" ni $words} {
            continue
        }
        if {![regexp {^XC([PN])([0-9]+)_([0-9]+)$} [lindex $words 0] - side bit unit]} {
            error "MIM [lindex $words 0] is not named for its side, bit and unit: $line"
        }
        set fields {}
        foreach word [lrange $words 4 end] {
            if {![regexp {^(\w+)=(\S+)$} $word - key value]} {
                error "MIM [lindex $words 0] has a field '$word' that is no parameter: $line"
            }
            dict set fields $key $value
        }
        if {[dict exists $fields m]} {
            error "MIM [lindex $words 0] has m=[dict get $fields m], which the bank never uses: $line"
        }
        foreach key {w l} {
            if {![dict exists $fields $key]} {
                error "MIM [lindex $words 0] has no $key: $line"
            }
            dict lappend sides $key [format %.6g [microns [dict get $fields $key] [lindex $words 0]]]
        }
        dict incr units $side$bit
    }
    if {[dict size $units] == 0} {
        error "no MIM in the netlist"
    }

    foreach key {w l} {
        set values [lsort -unique [dict get $sides $key]]
        if {[llength $values] != 1} {
            error "the units have different $key: $values"
        }
    }
    set bits 0
    while {[dict exists $units P$bits] || [dict exists $units N$bits]} {
        incr bits
    }
    if {[dict size $units] != 2 * $bits} {
        error "the MIMs do not run from bit 0 up without a gap: [lsort [dict keys $units]]"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach side {P N} {
            set count [expr {[dict exists $units $side$bit] ? [dict get $units $side$bit] : 0}]
            if {$count != (1 << $bit)} {
                error "bit $bit has $count units on side $side, not [expr {1 << $bit}]"
            }
        }
    }
    return [dict create w [lindex [dict get $sides w] 0] l [lindex [dict get $sides l] 0] bits $bits]
}

# The capacitance of one unit MIM, in fF
proc capbank_check::unit_ff {w l} {
    variable area_ff
    variable edge_ff
    return [expr {$area_ff * $w * $l + $edge_ff * 2 * ($w + $l)}]
}

# The on-state capacitance across p and n with every bit on: each LSB
# step is a unit from p in series with one from n
proc capbank_check::expected_on {sizes} {
    dict with sizes {}
    return [expr {((1 << $bits) - 1) * [unit_ff $w $l] / 2}]
}

# The measured capacitance against the expected one, within the tolerance
proc capbank_check::within {measured expected} {
    variable tolerance_pct
    return [bench_reading::within $measured $expected $tolerance_pct capacitance]
}



# The figures of one run's folder as signoff leaves it, checked against
# each other: the per-code capacitance and Q, and the bench's own ends,
# steps, least step and least Q recomputed from them
proc capbank_check::point_figures {folder codes} {
    lassign [run_point $folder ftrim] process temperature log netlist

    set figures [dict create process $process temperature [expr {double($temperature)}] netlist $netlist]
    foreach {name suffix} {c _ff q {}} {
        set values {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend values [figure $log ${name}_code_$code$suffix]
        }
        if {[regexp -line "^\\s*${name}_code_$codes$suffix\\s*=" $log]} {
            error "$folder: ngspice printed more than $codes codes"
        }
        dict set figures $name $values
    }
    foreach name {c_off_ff c_on_ff step_min_ff q_min} {
        dict set figures $name [figure $log $name]
    }

    set capacitances [dict get $figures c]
    set scale [expr {abs([lindex $capacitances end]) + abs([lindex $capacitances 0])}]
    set steps [all_figures $log step_ff]
    if {[llength $steps] != $codes - 1} {
        error "$folder: ngspice printed [llength $steps] steps, not [expr {$codes - 1}]"
    }
    for {set code 1} {$code < $codes} {incr code} {
        set difference [expr {[lindex $capacitances $code] - [lindex $capacitances $code-1]}]
        if {abs([lindex $steps $code-1] - $difference) > 1e-6 * $scale} {
            error "$folder: step $code is [lindex $steps $code-1] fF, but the capacitances differ by $difference fF"
        }
    }
    foreach {name value} [list \
            c_off_ff [lindex $capacitances 0] \
            c_on_ff [lindex $capacitances end] \
            step_min_ff [tcl::mathfunc::min {*}$steps]] {
        if {abs([dict get $figures $name] - $value) > 1e-9 * $scale} {
            error "$folder: $name is [dict get $figures $name] fF, not $value fF"
        }
    }
    set least [tcl::mathfunc::min {*}[dict get $figures q]]
    if {abs([dict get $figures q_min] - $least) > 1e-9 * abs($least)} {
        error "$folder: q_min is [dict get $figures q_min], not the least Q $least"
    }
    return $figures
}
