#!/usr/bin/env tclsh
# Holds the Greenhouse inductance of each built spiral against the closed form

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require tauvane
source [file join $root benches bench_reading.tcl]

namespace eval inductance {
    variable tolerance 0.10
}

# Sizes of the cell's inductor3, in um, from its netlist
proc inductance::sizes {build cell} {
    return [bench_reading::inductor_sizes [file join $build spice $cell.spice]]
}

proc inductance::check {build cell pitches} {
    variable tolerance
    global root env
    set sizes [sizes $build $cell]
    set model [tauvane::inductor::model {*}[lmap key {w s d} {expr {[dict get $sizes $key] * 1e-6}}] [dict get $sizes nr_r]]
    set closed [format %.4f [expr {[dict get $model L] * 1e9}]]
    puts "closed form $cell: $closed nH from w [dict get $sizes w] um, s [dict get $sizes s] um, d [dict get $sizes d] um, [dict get $sizes nr_r] turns"

    set command [list $env(PYTHON_EXE) [file join $root checks greenhouse.py] \
        [file join $build gds $cell.gds] --cell $cell --expect-nh $closed \
        --expect-turns [dict get $sizes nr_r] --tolerance $tolerance --trace]
    foreach pitch $pitches {
        lappend command --pitch $pitch
    }
    set status [catch {exec {*}$command 2>@1} output]
    puts [regsub {\nchild process exited abnormally$} $output ""]
    return [expr {$status == 0 && [regexp -line {^PASS greenhouse .*within} $output]}]
}

proc inductance::main {argv} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        puts "FAIL inductance: PYTHON_EXE is not set"
        return 1
    }
    set pitches {}
    set cells {}
    set arguments [lassign $argv build]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-pitch"} {
            set arguments [lassign $arguments pitch]
            lappend pitches $pitch
        } else {
            lappend cells $word
        }
    }
    if {$build eq "" || [llength $cells] == 0} {
        puts "FAIL inductance: usage: inductance.tcl BUILD CELL ?CELL ...? ?-pitch UM ...?"
        return 1
    }
    set failed 0
    foreach cell $cells {
        if {[catch {check $build $cell $pitches} passed]} {
            puts "FAIL greenhouse $cell: $passed"
            set passed 0
        }
        if {!$passed} {
            incr failed
        }
    }
    return [expr {$failed > 0}]
}

exit [inductance::main $argv]
