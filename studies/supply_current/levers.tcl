#!/usr/bin/env tclsh
# The sizing run again with one of its values changed, for the levers on
# the supply current, and a table of what each change does to the largest
# current and to the other checks

set levers_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {$levers_root ni $auto_path} {
    set auto_path [linsert $auto_path 0 $levers_root]
}
package require tauvane

namespace eval levers {
    # Each case is a name and its changes, each a variable, a key and a
    # value. The pair's fingers and qdac's diode are options of their
    # generators, whose defaults the sizing reads. A reference of less
    # current with the same diode needs unit fingers wider than the tables'
    # 8 um, so the diode shrinks with it and keeps its current density.
    variable cases {
        {as sized} {}
        {reference of 150 uA} {tauvane::size::reference target 150e-6}
        {reference of 133 uA, diode of 4 fingers} {
            tauvane::size::reference target 133.33e-6 tauvane::mirror::spec -reffingers {posint 4}}
        {reference of 100 uA, diode of 3 fingers} {
            tauvane::size::reference target 100e-6 tauvane::mirror::spec -reffingers {posint 3}}
        {pair of 20 fingers, 100 um} {tauvane::pair::spec -fingers {posint 20}}
        {pair of 24 fingers, 120 um} {tauvane::pair::spec -fingers {posint 24}}
    }
}

# Changes
#
# Sets each key of a namespace variable and returns what it held, so that
# restore puts it back. A variable or key that does not exist is an error,
# because a misspelt one would leave the sizing as it is, and the changes
# made before it are then put back.
proc levers::change {changes} {
    set saved {}
    foreach {name key value} $changes {
        if {![info exists ::$name] || ![dict exists [set ::$name] $key]} {
            restore $saved
            if {![info exists ::$name]} {
                error "levers: no variable $name"
            }
            error "levers: $name has no key $key"
        }
        set values [set ::$name]
        lappend saved [list $name $key [dict get $values $key]]
        dict set values $key $value
        set ::$name $values
    }
    return $saved
}

proc levers::restore {saved} {
    foreach item [lreverse $saved] {
        lassign $item name key value
        set values [set ::$name]
        dict set values $key $value
        set ::$name $values
    }
}

# Figures of one sizing: the largest current and its parts, the mirror,
# the least peak at the 0 dB codes and the most that one code adds to it,
# and the checks that the change may move
proc levers::figures {sizing} {
    set idd [dict get $sizing idd]
    set largest [dict get $idd points [dict get $idd point]]
    set peaks {}
    set rises {}
    dict for {point values} [dict get $idd points] {
        set code [dict get $values code]
        lappend peaks [dict get $values peak]
        if {[dict exists $values peaks [expr {$code + 1}]]} {
            lappend rises [expr {[dict get $values peaks [expr {$code + 1}] peak] - [dict get $values peak]}]
        }
    }
    set mirror [dict get $sizing mirror]
    return [dict create current [dict get $idd current] point [dict get $idd point] code [dict get $idd code] \
        tails [dict get $largest tails] reference [dict get $largest reference] \
        unit [dict get $mirror unit_w] base [dict get $mirror base] \
        low [dict get $mirror margin_low] high [dict get $mirror margin_high] \
        least_peak [tcl::mathfunc::min {*}$peaks] most_rise [tcl::mathfunc::max {*}$rises] \
        step [dict get $sizing worst_step] spare [dict get $sizing layout spare] \
        pair_width [dict get $sizing pair_width] rppd [dict get $sizing references loop length] \
        halves [dict get $sizing common spiral ratio]]
}

proc levers::run {} {
    variable cases
    puts "| Case | largest current | at | tails | reference | unit, base | codes to spare | least peak | most per code | f0 step | bank spare | spiral's common mode | pair | loop rppd |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {name changes} $cases {
        set saved [change $changes]
        set failed [catch {tauvane::size::bpf3 1.55e9 0.05} sizing options]
        restore $saved
        if {$failed} {
            puts "| $name | the sizing failed: [string map {| /} $sizing] ||||||||||||"
            continue
        }
        set values [figures $sizing]
        dict with values {}
        puts [format "| %s | %.3f mA | %s %s C, code %d | %.3f mA | %.3f mA | %.3f um, %d | %.1f, %.1f | %+.2f dB | %.2f dB | %.3f %% | %.2f | %.2f f0 | %g um | %.2f um |" \
            $name [expr {$current * 1e3}] {*}$point $code [expr {$tails * 1e3}] [expr {$reference * 1e3}] \
            $unit $base $low $high $least_peak $most_rise $step $spare $halves $pair_width $rppd]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    levers::run
}
