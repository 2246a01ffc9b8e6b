#!/usr/bin/env tclsh
# Finds the Q code at which the pair cancels one resonator's loss, at each
# corner and temperature, to show the codes left to spare at both ends.

source [file join [file dirname [file normalize [info script]]] reference_check.tcl]

namespace eval qrange {
    namespace import ::reference_check::number
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Codes to spare at both ends, the code bits of qdac and ftrim, and the
    # highest Q code
    variable margin 3
    variable q_bits 5
    variable f_bits 4
    variable top [expr {(1 << $q_bits) - 1}]

    # The sizing's onset and the bench's, each as the tail's units
    # base + code, must agree within this share. The loop's current is up
    # to 8.5 % over the sizing's (benches/reference_check.tcl), and qdac's
    # units give up to 4.4 % less tail for each uA of it than the sizing,
    # which reads them at vds 0.6 V. A halved or doubled unit current puts
    # the onset 100 % or 50 % away.
    variable tolerance 0.25

    # The sweep around f0 that finds the resonance at code 0, as shares
    variable sweep {low 0.85 high 1.15 points 301}
}

# The sizing's values of the resonator at a point: the f code, the fixed
# MIM's side, the loads on X and Y at the corner, the Q code and the
# current of each pair device that cancel the loss, and the mirror's base
proc qrange::point_values {sizing point} {
    lassign $point corner temperature
    if {![dict exists $sizing rows $point]} {
        error "the sizing has no point $corner and $temperature C"
    }
    set area [dict get $tauvane::size::mim area]
    set perimeter [expr {4 * [dict get $tauvane::size::mim edge]}]
    set fixed [dict get $sizing layout fixed end]
    set scale [dict get $tauvane::size::mim scale $corner]
    lassign [dict get $sizing positions end] load balance
    return [dict create \
        f_code [dict get $sizing rows $point code] \
        side [expr {(sqrt($perimeter ** 2 + 4 * $area * $fixed) - $perimeter) / (2 * $area)}] \
        load [expr {$load * $scale}] \
        balance [expr {$balance * $scale}] \
        cancel [dict get $sizing mirror codes $point cancel] \
        device_current [dict get $sizing rows $point cancel] \
        base [dict get $sizing mirror base] \
        f0 [dict get $sizing f0]]
}

# The code pins of a bank or a mirror: each bit on the supply or on ground
proc qrange::bits {code count} {
    set pins {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1 ? 1.2 : 0}]
    }
    return $pins
}

# Deck
#
# The cells come from build/: the spiral's own extraction with our model,
# and the netlists of xcp, qdac and ftrim, by default the schematic ones.
# The loads are ideal capacitors of the sizing's values, and a floating
# current source drives X against Y.
proc qrange::deck {values corner temperature cells reference} {
    variable top
    variable sweep
    variable q_bits
    variable f_bits
    dict with values {}
    set lines [list "* Q range of xcp with qdac at $corner and $temperature C, f code $f_code" \
        {*}[reference_check::header $corner $temperature]]
    lappend lines {*}[bench_reading::includes qrange \
        [lmap cell {model spiral pair bank mirror} {dict get $cells $cell}]]
    lappend lines $reference \
        "Vdd vdd 0 1.2" \
        "Vhigh high 0 1.2" \
        "Xspiral x y vdd lres" \
        "Xpair x y source 0 xcp" \
        "Vtail source out 0" \
        "Xmirror iref q0 q1 q2 q3 q4 out vdd 0 qdac" \
        "Xref top vdd 0 reference" \
        "Vsense top iref 0" \
        "Xbank x y [lmap level [bits $f_code $f_bits] {expr {$level > 0 ? "high" : "0"}}] 0 ftrim" \
        "Xfixed x y cap_cmim w=[format %.3f $side]u l=[format %.3f $side]u" \
        "Cload x 0 [format %.6g $load]" \
        "Cbalance y 0 [format %.6g $balance]" \
        "Iac y x dc 0 ac 1"
    for {set bit 0} {$bit < $q_bits} {incr bit} {
        lappend lines "Vq$bit q$bit 0 0"
    }
    lappend lines ".control" "set num_threads=1" \
        "op" \
        "let iref_ua = i(vsense) * 1e6" \
        "print iref_ua" \
        "ac lin [dict get $sweep points] [expr {[dict get $sweep low] * $f0}] [expr {[dict get $sweep high] * $f0}]" \
        "let susceptance = imag(1 / (v(x) - v(y)))" \
        "meas ac crossing when susceptance=0 rise=1" \
        "let f_res_mhz = crossing / 1e6" \
        "print f_res_mhz"
    for {set code 0} {$code <= $top} {incr code} {
        set bit 0
        foreach level [bits $code $q_bits] {
            lappend lines "alter vq$bit dc = $level"
            incr bit
        }
        lappend lines "op" \
            "let tail_ua_$code = i(vtail) * 1e6" \
            "print tail_ua_$code" \
            "ac lin 1 $f0 $f0" \
            "let g_ms_$code = real(1 / (v(x) - v(y))) * 1e3" \
            "print g_ms_$code"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The cells' netlists under a build folder, the schematic or the
# extracted ones of xcp, qdac and ftrim
proc qrange::cells {build {netlists schematic}} {
    switch -- $netlists {
        schematic {set folder spice}
        extracted {set folder extracted}
        default {error "qrange: netlists are schematic or extracted, not '$netlists'"}
    }
    return [dict create model [file join $build models inductor3.spice] \
        spiral [file join $build own lres.spice] \
        pair [file join $build $folder xcp.spice] \
        bank [file join $build $folder ftrim.spice] \
        mirror [file join $build $folder qdac.spice]]
}

# What ngspice printed, read into the figures of one point: the loop's
# current, the resonance at code 0, and the tail and the conductance at
# each code. Each must be there once and be a number.
proc qrange::figures {output} {
    variable top
    set result [dict create iref_ua [bench_reading::figure $output iref_ua] \
        f_res_mhz [bench_reading::figure $output f_res_mhz]]
    set tails {}
    set conductances {}
    for {set code 0} {$code <= $top} {incr code} {
        lappend tails [bench_reading::figure $output tail_ua_$code]
        lappend conductances [bench_reading::figure $output g_ms_$code]
    }
    dict set result tail_ua $tails
    dict set result g_ms $conductances
    return $result
}

# Onset
#
# The conductance must fall as the code rises, and its sign changes once.
# The onset is where the straight line through the two codes around the
# change meets zero. If the sign never changes, the line through the two
# end codes nearer zero gives it, which lies outside 0 to the top and is
# marked as extended.
proc qrange::onset {conductances} {
    variable top
    if {[llength $conductances] != $top + 1} {
        error "qrange: [llength $conductances] conductances, not [expr {$top + 1}]"
    }
    foreach value $conductances {
        number $value conductance
    }
    for {set code 1} {$code <= $top} {incr code} {
        if {!([lindex $conductances $code] < [lindex $conductances $code-1])} {
            error "qrange: the conductance does not fall from code [expr {$code - 1}] to $code"
        }
    }
    set extended 1
    if {[lindex $conductances 0] <= 0} {
        set below 0
    } elseif {[lindex $conductances $top] > 0} {
        set below [expr {$top - 1}]
    } else {
        set extended 0
        set below 0
        while {[lindex $conductances $below+1] > 0} {
            incr below
        }
    }
    set low [lindex $conductances $below]
    set high [lindex $conductances $below+1]
    return [dict create code [expr {$below + $low / ($low - $high)}] extended $extended]
}

# A figure of each code at a code between two, or beyond the ends, on the
# line through the two nearest codes
proc qrange::at_code {values code} {
    set below [expr {min([llength $values] - 2, max(0, int(floor($code))))}]
    set low [lindex $values $below]
    set high [lindex $values $below+1]
    return [expr {$low + ($high - $low) * ($code - $below)}]
}

# Codes to spare below the onset and above it
proc qrange::margins {onset} {
    variable top
    number $onset onset
    return [dict create bottom $onset top [expr {$top - $onset}]]
}

# The verdict over points, each {bottom B top T}: the least of each margin,
# where it lies, and whether both are at least the margin
proc qrange::verdict {table} {
    variable margin
    if {[dict size $table] == 0} {
        error "qrange: no points to judge"
    }
    set result [dict create]
    foreach side {bottom top} {
        set least Inf
        set where {}
        dict for {point margins} $table {
            set value [dict get $margins $side]
            number $value "$side margin at $point"
            if {$value < $least} {
                set least $value
                set where $point
            }
        }
        dict set result $side [dict create least $least point $where]
    }
    dict set result pass [expr {[dict get $result bottom least] >= $margin && [dict get $result top least] >= $margin}]
    return $result
}

# The bench's onset against the sizing's, both as the tail's units
# base + code: 1 or 0
proc qrange::agrees {onset cancel base} {
    variable tolerance
    number $onset "bench's onset"
    number $cancel "sizing's onset"
    number $base "mirror's base"
    set sized [expr {$base + $cancel}]
    if {!($sized > 0)} {
        error "qrange: the sizing's onset of $sized units is not positive"
    }
    return [expr {abs(($base + $onset) / $sized - 1) <= $tolerance}]
}

# One point: writes the deck into a folder, runs it, and returns the
# figures with the onset and its margins
proc qrange::simulate {values corner temperature cells reference folder} {
    set output [reference_check::run_deck $folder qrange [deck $values $corner $temperature $cells $reference]]
    set figures [figures $output]
    set found [onset [dict get $figures g_ms]]
    dict set figures onset [dict get $found code]
    dict set figures extended [dict get $found extended]
    dict set figures tail_onset_ua [at_code [dict get $figures tail_ua] [dict get $found code]]
    return [dict merge $figures [margins [dict get $found code]]]
}

# Only as a script: the points named as corner/temperature, or all nine,
# with the schematic netlists unless -extracted is given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set auto_path [linsert $auto_path 0 $qrange::root]
    package require tauvane
    set netlists schematic
    set points {}
    foreach argument $argv {
        if {$argument eq "-extracted"} {
            set netlists extracted
        } elseif {[regexp {^(tt|ss|ff)/(-?[0-9]+)$} $argument - corner temperature]} {
            lappend points [list $corner $temperature]
        } else {
            puts stderr "qrange: give points as corner/temperature, such as ss/80, or -extracted, not '$argument'"
            exit 2
        }
    }
    if {$points eq ""} {
        foreach corner {tt ss ff} {
            foreach temperature {-40 27 80} {
                lappend points [list $corner $temperature]
            }
        }
    }
    set sizing [tauvane::size::bpf3 1.55e9 0.05]
    set build [file join $qrange::root build]
    set cells [qrange::cells $build $netlists]
    set reference [reference_check::variant]
    set table [dict create]
    set agree 1
    puts "Netlists of xcp, qdac and ftrim: $netlists"
    puts ""
    puts "| Point | f code | f_res at code 0 | Iref | tail at codes 0 and 31 | onset | sizing | tail at onset | sizing | below | above |"
    puts "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
    foreach point $points {
        lassign $point corner temperature
        set values [qrange::point_values $sizing $point]
        set figures [qrange::simulate $values $corner $temperature $cells $reference \
            [file join $build qrange $netlists $corner$temperature]]
        dict set table $point [dict create bottom [dict get $figures bottom] top [dict get $figures top]]
        if {![qrange::agrees [dict get $figures onset] [dict get $values cancel] [dict get $values base]]} {
            set agree 0
        }
        puts [format "| %s %s C | %d | %.1f MHz | %.2f uA | %.1f, %.1f uA | %.2f%s | %.2f | %.1f uA | %.1f uA | %.2f | %.2f |" \
            $corner $temperature [dict get $values f_code] [dict get $figures f_res_mhz] [dict get $figures iref_ua] \
            [lindex [dict get $figures tail_ua] 0] [lindex [dict get $figures tail_ua] end] \
            [dict get $figures onset] [expr {[dict get $figures extended] ? " (extended)" : ""}] \
            [dict get $values cancel] [dict get $figures tail_onset_ua] [expr {2e6 * [dict get $values device_current]}] \
            [dict get $figures bottom] [dict get $figures top]]
    }
    set verdict [qrange::verdict $table]
    puts ""
    foreach side {bottom top} {
        set least [dict get $verdict $side]
        puts [format "least codes to spare %s the onset: %.2f, at %s C (at least %d)" \
            [expr {$side eq "bottom" ? "below" : "above"}] [dict get $least least] [join [dict get $least point] " "] $qrange::margin]
    }
    puts "onsets against the sizing's, within [expr {$qrange::tolerance * 100}] % of the tail's units: [expr {$agree ? "agree" : "differ"}]"
    set pass [expr {[dict get $verdict pass] && $agree}]
    puts [expr {$pass ? "qrange: PASS" : "qrange: FAIL"}]
    exit [expr {!$pass}]
}
