# Tests of the study of the supply current's levers

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root studies supply_current levers.tcl]

namespace eval made_up {
    variable first {alpha 1 beta 2}
    variable second {-gamma {posint 3}}
}

test levers-change-restore {a case changes its keys and restore puts them back} -body {
    set saved [levers::change {made_up::first beta 5 made_up::second -gamma {posint 4} made_up::first alpha 7}]
    set changed [list $made_up::first $made_up::second]
    levers::restore $saved
    list $changed $made_up::first $made_up::second
} -result {{{alpha 7 beta 5} {-gamma {posint 4}}} {alpha 1 beta 2} {-gamma {posint 3}}}

test levers-no-variable {a case on a variable that does not exist fails} -body {
    list [catch {levers::change {made_up::third alpha 1}} message] $message
} -result {1 {levers: no variable made_up::third}}

test levers-no-key {a case on a key that the variable lacks fails and puts back the changes before it} -body {
    list [catch {levers::change {made_up::first beta 5 made_up::first gamma 1}} message] $message $made_up::first
} -result {1 {levers: made_up::first has no key gamma} {alpha 1 beta 2}}

test levers-cases {every case of the study names variables and keys that exist} -body {
    set result {}
    foreach {name changes} $levers::cases {
        lappend result [catch {levers::restore [levers::change $changes]}]
    }
    lsort -unique $result
} -result 0

cleanupTests
