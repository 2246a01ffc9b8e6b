# Tests of checks/rings.py

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set check [file join $root checks rings.py]
set built [file join $root build gds]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-rings-[pid]]
set cases [file join $scratch cases]

# The synthetic cases are drawn once. A failure here stops the file before
# its summary line, so that no expected failure can pass on a missing case.
exec [python] [file join $root tests cases ring_cases.py] $cases

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

# Exit status and output of one run. Runs go one at a time, because CI has
# two cores, and a run that does not start is an error.
proc run {args} {
    global check
    set channel [open |[list [python] $check {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$message\n$output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# A full report as its group lines, each {PASS name {width distance}} or
# {FAIL name reason}, and its summary {verdict cell path failed total}.
# Every line must be read, the summary must come last, and its counts must
# agree with the group lines, or the report is refused.
proc report {output} {
    set groups {}
    set summary {}
    foreach line [split $output \n] {
        if {$summary ne ""} {
            error "line '$line' after the summary in:\n$output"
        }
        if {[regexp {^PASS pair ([^:]+): ring (\d+\.\d{3}) um wide, (\d+\.\d{3}) um from the devices$} $line - name width distance]} {
            lappend groups [list PASS $name [list $width $distance]]
        } elseif {[regexp {^FAIL pair ([^:]+): (.+)$} $line - name reason]} {
            lappend groups [list FAIL $name $reason]
        } elseif {[regexp {^(PASS|FAIL) cell (\S+) of (.+): (\d+) of (\d+) groups (pass|fail)$} $line - verdict cell path count total word]} {
            set summary [list $verdict $cell $path $count $total $word]
        } else {
            error "unread line '$line' in:\n$output"
        }
    }
    if {$summary eq ""} {
        error "no summary in:\n$output"
    }

    lassign $summary verdict cell path count total word
    set failed [llength [lsearch -all -index 0 $groups FAIL]]
    set expected [expr {$failed ? [list FAIL $failed fail] : [list PASS [llength $groups] pass]}]
    if {$total != [llength $groups] || [list $verdict $count $word] ne $expected} {
        error "the summary does not agree with the group lines in:\n$output"
    }
    return [list $groups [list $verdict $cell $path $failed $total]]
}

# The one line of a run that stopped before judging any group
proc failure {output} {
    set lines [split $output \n]
    if {[llength $lines] != 1 || ![regexp {^FAIL (.+)$} $output - message] || [regexp {^FAIL pair } $output]} {
        error "not a single failure line:\n$output"
    }
    return $message
}

# Status, group lines and summary of a case
proc outcome {name args} {
    lassign [run [case $name] {*}$args] status output
    return [list $status {*}[report $output]]
}

proc summary {verdict name failed total} {
    return [list $verdict $name [case $name] $failed $total]
}

test rings-cases-written {the case generator wrote every case} -body {
    set names {good gap metal_gap narrow at_width notch close at_space no_psd no_metal1 no_cont no_left_cont
        in_nwell pmos single left_ringed right_ringed beside_bend twins flat_pairs rows_near rows_far no_fingers cut text empty}
    lmap name $names {file isfile [case $name]}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# Good rings and their limits. Ring width is 0.16 + 2 x 0.07 = 0.30 um and
# the Activ space 0.21 um, both from the kit's rule values.

test rings-good {a closed ring 0.5 um wide, 1 um from the row, passes} -body {
    outcome good
} -result [list 0 {{PASS good {0.500 1.000}}} [summary PASS good 0 1]]

test rings-at-width {a ring exactly at the ring width passes} -body {
    outcome at_width
} -result [list 0 {{PASS at_width {0.300 1.000}}} [summary PASS at_width 0 1]]

test rings-narrow {a ring one grid step under the ring width fails} -body {
    outcome narrow
} -result [list 1 {{FAIL narrow {its ring is 0.295 um wide at the narrowest, under the ring width of 0.300 um}}} \
    [summary FAIL narrow 1 1]]

test rings-notch {a notch that leaves the ring one grid step under the ring width fails} -body {
    outcome notch
} -result [list 1 {{FAIL notch {its ring is 0.295 um wide at the narrowest, under the ring width of 0.300 um}}} \
    [summary FAIL notch 1 1]]

test rings-at-space {a ring exactly the Activ space from the row passes} -body {
    outcome at_space
} -result [list 0 {{PASS at_space {0.500 0.210}}} [summary PASS at_space 0 1]]

test rings-close {a ring one grid step nearer the row than the Activ space fails} -body {
    outcome close
} -result [list 1 {{FAIL close {its devices come 0.205 um from the ring's inner edge, under the Activ space of 0.210 um}}} \
    [summary FAIL close 1 1]]

# Rings that are not closed or not a ptap

foreach {name reason} {
    gap          {no closed loop of Activ encloses it}
    metal_gap    {no closed loop of Metal1 lies over its ring}
    no_psd       {its ring's Activ is not wholly under pSD, 16.420 um2 of it uncovered}
    no_metal1    {no closed loop of Metal1 lies over its ring}
    no_cont      {no Cont joins its ring to the Metal1 over it}
    no_left_cont {no Cont joins its ring to the Metal1 over it on the left side}
    in_nwell     {its ring lies partly in NWell}
    pmos         {12 of its fingers are pmos in NWell, and only nmos groups in a ptap ring are judged}
} {
    test rings-$name "the $name case fails with its reason" -body {
        outcome $name
    } -result [list 1 [list [list FAIL $name $reason]] [summary FAIL $name 1 1]]
}

# Groups and their names

foreach {name groups} {
    left_ringed  {{PASS ringed {0.500 1.000}} {FAIL bare {no closed loop of Activ encloses it}}}
    right_ringed {{FAIL bare {no closed loop of Activ encloses it}} {PASS ringed {0.500 1.000}}}
} {
    test rings-$name "of two rows 10 um apart, $name, only the bare one fails" -body {
        outcome $name
    } -result [list 1 $groups [summary FAIL $name 1 2]]
}

test rings-flat-pairs {two rows in one cell are told apart by their boxes} -body {
    outcome flat_pairs
} -result [list 1 [list {PASS {flat_pairs at x 0.000 to 9.420 um, y 0.000 to 2.000 um} {0.500 1.000}} \
    {FAIL {flat_pairs at x 19.420 to 28.840 um, y 0.000 to 2.000 um} {no closed loop of Activ encloses it}}] \
    [summary FAIL flat_pairs 1 2]]

test rings-beside-bend {a unit inside a bent ring's box but outside its hole fails} -body {
    outcome beside_bend
} -result [list 1 [list {PASS {beside_bend at x 0.000 to 9.420 um, y 0.000 to 2.000 um} {0.500 1.000}} \
    {FAIL {beside_bend at x 6.000 to 7.320 um, y 10.000 to 12.000 um} {no closed loop of Activ encloses it}}] \
    [summary FAIL beside_bend 1 2]]

test rings-twins {two instances of one ringed cell are told apart by their boxes} -body {
    outcome twins
} -result [list 0 [list {PASS {ringed at x 0.000 to 9.420 um, y 0.000 to 2.000 um} {0.500 1.000}} \
    {PASS {ringed at x 19.420 to 28.840 um, y 0.000 to 2.000 um} {0.500 1.000}}] [summary PASS twins 0 2]]

test rings-single {one kit device cell alone is named after the cell above it} -body {
    outcome single
} -result [list 0 {{PASS single {0.500 1.000}}} [summary PASS single 0 1]]

# The grouping distance is 2 um
test rings-rows-near {two rows 1.5 um apart are one group} -body {
    outcome rows_near
} -result [list 0 {{PASS rows_near {0.500 1.000}}} [summary PASS rows_near 0 1]]

test rings-rows-far {two rows 2.5 um apart in one ring are two groups} -body {
    outcome rows_far
} -result [list 0 [list {PASS {rows_far at x 0.000 to 9.420 um, y 0.000 to 2.000 um} {0.500 1.000}} \
    {PASS {rows_far at x 0.000 to 9.420 um, y 4.500 to 6.500 um} {0.500 1.000}}] [summary PASS rows_far 0 2]]

# Files, cells and kits

foreach {name message} {
    nowhere    {no such file}
    text       {not a GDS file (no GDS header record)}
    cut        {the GDS file is cut short (no end of library record)}
    empty      {the file is empty}
} {
    test rings-file-$name "the file $name.gds fails" -body {
        lassign [run [case $name]] status output
        list $status [failure $output]
    } -result [list 1 "[case $name]: $message"]
}

test rings-missing-cell {a cell that the file does not hold fails} -body {
    lassign [run [case good] --cell absent] status output
    list $status [failure $output]
} -result [list 1 "[case good]: no cell absent (cells: good, sg13_lv_nmos_TEST01)"]

test rings-no-fingers {a file with a ring and no MOS finger fails} -body {
    lassign [run [case no_fingers]] status output
    list $status [failure $output]
} -result [list 1 "cell no_fingers of [case no_fingers]: no MOS finger (no GatPoly over Activ)"]

test rings-no-arguments {a run without a GDS file fails} -body {
    run
} -result [list 1 "usage: rings.py \[-h\] \[--cell NAME\] \[--kind \{pair,mirror\}\] gds\nFAIL rings: the following arguments are required: gds"]

# Copies of the kit's layer table under a scratch PDK_ROOT, one with no rule
# values and one whose Cnt.c is 0.10 um, so that the ring width becomes
# 0.16 + 2 x 0.10 = 0.36 um and the ring of at_width fails
set tech [file join libs.tech klayout tech]
set values [file join drc rule_decks sg13g2_tech_default.json]
foreach kit {no_values wide_cont} {
    file mkdir [file join $scratch $kit ihp-sg13g2 $tech drc rule_decks]
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 $tech sg13g2.lyp] [file join $scratch $kit ihp-sg13g2 $tech]
}
set text [read_text [file join $env(PDK_ROOT) ihp-sg13g2 $tech $values]]
if {[regsub {"Cnt_c": 0\.07,} $text {"Cnt_c": 0.10,} text] != 1} {
    error "no Cnt_c of 0.07 in the kit's rule values"
}
set channel [open [file join $scratch wide_cont ihp-sg13g2 $tech $values] w]
puts -nonewline $channel $text
close $channel

proc with_kit {root script} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $root
    catch {uplevel 1 $script} result options
    set env(PDK_ROOT) $saved
    return -options $options $result
}

test rings-no-kit {a kit that is not there fails} -body {
    with_kit [file join $scratch nokit] {
        lassign [run [case good]] status output
    }
    list $status [failure $output]
} -result [list 1 "[case good]: no ihp-sg13g2 kit with libs.tech/klayout/tech/sg13g2.lyp under PDK_ROOT=[file join $scratch nokit]"]

test rings-no-rule-values {a kit without its DRC rule values fails} -body {
    with_kit [file join $scratch no_values] {
        lassign [run [case good]] status output
    }
    list $status [failure $output]
} -match glob -result [list 1 "[case good]: cannot read the kit's rule values [file join $scratch no_values ihp-sg13g2 $tech $values] (*)"]

test rings-rule-values-read {the ring width follows the kit's Cnt.c} -body {
    with_kit [file join $scratch wide_cont] {
        set good [outcome good]
        set at_width [outcome at_width]
    }
    list $good $at_width
} -result [list [list 0 {{PASS good {0.500 1.000}}} [summary PASS good 0 1]] \
    [list 1 {{FAIL at_width {its ring is 0.300 um wide at the narrowest, under the ring width of 0.360 um}}} \
        [summary FAIL at_width 1 1]]]

# The built pair

test rings-built-xcp {the built xcp has a closed ring} -body {
    lassign [run [file join $built xcp.gds] --cell xcp] status output
    puts $output
    lassign [report $output] groups summary
    list $status [lmap group $groups {lrange $group 0 1}] [lindex $summary 0]
} -result {0 {{PASS xcp}} PASS}

# The ring of xcp by hand, from tauvane/pair.tcl. The ring is ring_width =
# 0.5 um wide. The units' lower edge is at y = 0 and their Activ starts
# gen.top = 0.37 um above it. Below the row lie the gate bus of M2,
# gate_bus = 0.5 um, gate_bus_gap = 0.3 um under the row, and the ring's
# inner edge ring_margin = 1.2 um under that bus, so the Activ is
# 1.2 + 0.5 + 0.3 + 0.37 = 2.37 um from the ring, the same at the top.
# At the ends the ring's inner edge is ring_margin + strap + strap_margin =
# 1.2 + 0.5 + 1.0 = 2.7 um from the dummies' Activ, which is farther.

test rings-built-xcp-by-hand {the check's ring width and distance for xcp agree with pair.tcl} -body {
    lassign [run [file join $built xcp.gds] --cell xcp] status output
    lassign [lindex [report $output] 0 0] verdict name figures
    lassign $figures width distance
    list $verdict [expr {abs($width - 0.5) < 0.0005}] [expr {abs($distance - (1.2 + 0.5 + 0.3 + 0.37)) < 0.0005}]
} -result {PASS 1 1}

# The built mirror, whose group is named a mirror. Its ring's inner edge is
# ring_margin = 1.2 um left of x = 0, where the left dummy's Activ starts,
# in tauvane/mirror.tcl; the rows are farther from the ring's other sides.

test rings-built-qdac {the built qdac has a closed ring 1.2 um from its left dummy} -body {
    lassign [run [file join $built qdac.gds] --cell qdac --kind mirror] status output
    set lines [split $output \n]
    list $status [llength $lines] [regexp {^PASS mirror qdac: ring 0\.500 um wide, 1\.200 um from the devices$} [lindex $lines 0]] \
        [regexp {^PASS cell qdac of .*: 1 of 1 groups pass$} [lindex $lines 1]]
} -result {0 2 1 1}

test rings-unknown-kind {a kind of group that the check does not know fails} -body {
    lassign [run [file join $built qdac.gds] --cell qdac --kind nokind] status output
    list $status [string match {FAIL rings: *invalid choice*} [lindex [split $output \n] end]]
} -result {1 1}

file delete -force $scratch
cleanupTests
