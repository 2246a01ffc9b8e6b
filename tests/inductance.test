# Tests of checks/inductance.tcl, the Greenhouse sum of drawn spirals held
# against the closed form

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set check [file join $root checks inductance.tcl]

# Exit status and output of one run, with PYTHON_EXE set as CI sets it
proc run {build args} {
    global check env
    set env(PYTHON_EXE) [python]
    set channel [open |[list [info nameofexecutable] $check $build {*}$args 2>@1] r]
    set output [string trim [read $channel]]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$message\n$output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# A built spiral whose netlist then gets the edits, {old new} pairs
proc spiral {name edits args} {
    set build [scratch]
    tauvane::spiral $name {*}$args
    set path [file join $build spice $name.spice]
    set text [read_text $path]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "'$old' is not in $path"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $build
}

proc verdicts {output} {
    return [regexp -all -inline -line {^(?:PASS|FAIL) .*$} $output]
}

test inductance-lres {lres as drawn: 4 turns within 10 % of the closed form} -body {
    lassign [run [spiral lres {}] lres] status output
    list $status [verdicts $output]
} -result {0 {{PASS greenhouse lres: 4 turns as expected} {PASS greenhouse lres: 3.762 nH is -6.4 % off 4.0211 nH, within the 10 % tolerance}}}

test inductance-two-cells {two geometries in one run, both within 10 %} -body {
    set build [spiral lres {}]
    tauvane::spiral six -turns 6 -width 6 -spacing 2 -diameter 100
    lassign [run $build lres six] status output
    list $status [llength [lsearch -all [verdicts $output] PASS*]]
} -result {0 4}

# The layout stays and the netlist's sizes are changed under it
test inductance-factor-two {sizes doubled in the netlist, about twice the closed form, fail} -body {
    lassign [run [spiral lres {{w=8u s=2.1u d=125u} {w=16u s=4.2u d=250u}}] lres] status output
    list $status [lindex [verdicts $output] end]
} -result {1 {FAIL greenhouse lres: 3.762 nH is -53.2 % off 8.0422 nH, beyond the 10 % tolerance}}

test inductance-wrong-turns {a netlist with 6 turns on a 4-turn layout fails} -body {
    lassign [run [spiral lres {{nr_r=4} {nr_r=6}}] lres] status output
    list $status [lsearch -inline [verdicts $output] {FAIL greenhouse lres: 4 turns*}]
} -result {1 {FAIL greenhouse lres: 4 turns counted, 6 expected}}

test inductance-one-bad-cell {a failing cell fails the run that passes another} -body {
    set build [spiral lres {}]
    tauvane::spiral six -turns 6 -width 6 -spacing 2 -diameter 100
    set path [file join $build spice six.spice]
    set text [string map {nr_r=6 nr_r=4} [read_text $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lindex [run $build lres six] 0
} -result 1

test inductance-no-netlist {a cell with no netlist fails} -body {
    lassign [run [scratch] lres] status output
    list $status [string match "FAIL greenhouse lres: no netlist */spice/lres.spice" $output]
} -result {1 1}

test inductance-two-inductors {a netlist with two inductor3 devices fails} -body {
    set edit [list ".ends" "XL2 la lc lb sub inductor3 w=8u s=2.1u d=125u nr_r=4\n.ends"]
    lassign [run [spiral lres $edit] lres] status output
    list $status [string match "FAIL greenhouse lres: * holds 2 inductor3 devices, not one" $output]
} -result {1 1}

test inductance-garbled-size {a size in an unread unit fails} -body {
    lassign [run [spiral lres {w=8u w=8m}] lres] status output
    list $status [string match "FAIL greenhouse lres: the inductor3 of * gives w in an unread unit" $output]
} -result {1 1}

test inductance-no-cell {a run without a cell fails} -body {
    lassign [run [scratch]] status output
    list $status [string match "FAIL inductance: usage:*" $output]
} -result {1 1}

# The plan's stray coupling: 256 um spirals side by side give about 1.7 %
# at a 322 um pitch and 0.5 % at 460 um, each held within a third
test inductance-coupling {two 256 um spirals couple by 1.7 % and 0.5 % within a third} -body {
    set build [spiral wide {} -turns 4 -width 8 -spacing 2.1 -diameter 179.4]
    lassign [run $build wide -pitch 322 -pitch 460] status output
    regexp -line {^coupling_pct_322 = (\S+)$} $output - near
    regexp -line {^coupling_pct_460 = (\S+)$} $output - far
    puts "256 um spirals: coupling $near % at 322 um and $far % at 460 um"
    list $status [expr {abs($near / 1.7 - 1) <= 1 / 3.0}] [expr {abs($far / 0.5 - 1) <= 1 / 3.0}]
} -result {0 1 1}

cleanupTests
