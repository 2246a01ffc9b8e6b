# Tests of checks/centroid.py

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set check [file join $root checks centroid.py]
set built [file join $root build gds]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-centroid-[pid]]
set cases [file join $scratch cases]

# The synthetic pairs are drawn once. A failure here stops the file before
# its summary line, so that no expected failure can pass on a missing case.
exec [python] [file join $root tests cases centroid_cases.py] $cases

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

# Each run goes to its end before the next starts, because CI has two
# cores, and a test then reads its own run's exit status and output. A run
# that does not start is an error.
proc start {key args} {
    global check runs
    set channel [open |[list [python] $check {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$message\n$output"
        }
        set runs($key) [list [lindex $code 2] $output]
    } else {
        set runs($key) [list 0 $output]
    }
}

proc result {key} {
    global runs
    return $runs($key)
}

# A full report as a dict. Every line must be read and every part present,
# or the report is refused.
proc report {output} {
    set result [dict create devices {}]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^cell (\S+) of (.+), style (centroid|interdigit)$} $line - cell path style]} {
            dict set result cell $cell
            dict set result style $style
        } elseif {[regexp {^(\S+) (\d+) fingers, width ([\d.]+ um|[\d.]+ to [\d.]+ um), centroid x (-?[\d.]+) um, y (-?[\d.]+) um$} \
                $line - drain count width x y]} {
            dict set result devices $drain [list $count $width $x $y]
        } elseif {[regexp {^other (\d+) fingers on neither drain$} $line - count]} {
            dict set result other $count
        } elseif {[regexp {^offset \S+ - \S+ x (-?[\d.]+) um, y (-?[\d.]+) um, limit ([\d.]+) um from the finger pitch ([\d.]+) um$} \
                $line - x y limit pitch]} {
            dict set result offset [list $x $y $limit $pitch]
        } elseif {[regexp {^(PASS|FAIL) } $line]} {
            dict set result verdict $line
        } else {
            error "unread line '$line' in:\n$output"
        }
    }
    foreach part {cell style other offset verdict} {
        if {![dict exists $result $part]} {
            error "no $part in:\n$output"
        }
    }
    if {[dict size [dict get $result devices]] != 2} {
        error "not two device lines in:\n$output"
    }
    return $result
}

proc verdict {output} {
    return [lindex [split [string trim $output] \n] end]
}

# Both centroids must match the verdict line too
proc centroids_named {report} {
    set devices [dict get $report devices]
    set pattern "* d1 centroid x [lindex [dict get $devices d1] 2] um, d2 centroid x [lindex [dict get $devices d2] 2] um, *"
    return [string match $pattern [dict get $report verdict]]
}

test centroid-cases-written {the case generator wrote every case} -body {
    set names {matched limit_d1_right limit_d1_left past_d1_right past_d1_left interdigit tight_left tight_right
        both_drains dummies_only shorted no_d2_label half_gate two_tops no_layers
        cut_half cut_end bad_record text empty}
    lmap name $names {file isfile [case $name]}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# Runs

foreach name {matched limit_d1_right limit_d1_left past_d1_right past_d1_left tight_left tight_right
        both_drains shorted dummies_only no_d2_label half_gate no_layers two_tops
        cut_half cut_end bad_record text empty nowhere} {
    start $name [case $name] --style centroid
}
start interdigit [case interdigit] --style interdigit
start interdigit-as-centroid [case interdigit] --style centroid
start named-cell [case two_tops] --cell matched --style centroid
start missing-cell [case two_tops] --cell nokit --style centroid
start no-style [case matched]
start same-drains [case matched] --style centroid --drains d1 d1
start built-xcp [file join $built xcp.gds] --style centroid
start built-xcp-hand [file join $built xcp.gds] --style centroid
start built-pair_interdigit [file join $built pair_interdigit.gds] --style interdigit

set saved $env(PDK_ROOT)
set env(PDK_ROOT) [file join $scratch nokit]
start no-kit [case matched] --style centroid
set env(PDK_ROOT) $saved

# Limits

test centroid-matched {an ABBA pair with equal centroids passes} -body {
    lassign [result matched] status output
    set report [report $output]
    list $status [dict get $report devices] [dict get $report other] [dict get $report offset] [verdict $output]
} -result [list 0 {d1 {4 {1.000 um} 3.8800 0.5000} d2 {4 {1.000 um} 3.8800 0.5000}} 4 {0.0000 0.0000 0.0630 0.6300} \
    "PASS cell matched of [case matched]: d1 centroid x 3.8800 um, d2 centroid x 3.8800 um, offset 0.0000 um within 0.0630 um"]

foreach {name order d1 offset} {
    limit_d1_right {d2 left of d1} 3.9430 -0.0630
    limit_d1_left  {d1 left of d2} 3.8170 0.0630
} {
    test centroid-$name "centroids exactly a tenth of the pitch apart, $order, pass" -body {
        lassign [result $name] status output
        set report [report $output]
        list $status [lindex [dict get $report devices d1] 2] [dict get $report offset] [centroids_named $report] \
            [string match "PASS cell $name of *" [verdict $output]]
    } -result [list 0 $d1 [list $offset 0.0000 0.0630 0.6300] 1 1]
}

foreach {name order d1 offset} {
    past_d1_right {d2 left of d1} 3.9480 -0.0680
    past_d1_left  {d1 left of d2} 3.8120 0.0680
} {
    test centroid-$name "centroids one grid step past the limit, $order, fail" -body {
        lassign [result $name] status output
        set report [report $output]
        list $status [lindex [dict get $report devices d1] 2] [dict get $report offset] [centroids_named $report] [verdict $output]
    } -result [list 1 $d1 [list $offset 0.0000 0.0630 0.6300] 1 \
        "FAIL cell $name of [case $name]: d1 centroid x $d1 um, d2 centroid x 3.8800 um, offset 0.0680 um over the limit of 0.0630 um"]
}

# The least gate distance sets the pitch, whichever end of the row has it
foreach {name d1} {
    tight_left  3.8725
    tight_right 3.8725
} {
    test centroid-$name "a tighter unit at the [string range $name 6 end] end sets the pitch" -body {
        lassign [result $name] status output
        set report [report $output]
        list $status [lindex [dict get $report devices d1] 2] [dict get $report offset]
    } -result [list 0 $d1 {0.0075 0.0000 0.0600 0.6000}]
}

# Interdigitated pairs

test centroid-interdigit {the offset of an ABAB pair is printed and not judged} -body {
    lassign [result interdigit] status output
    set report [report $output]
    list $status [dict get $report style] [dict get $report devices] [dict get $report offset] [verdict $output]
} -result [list 0 interdigit {d1 {4 {1.000 um} 2.8800 0.5000} d2 {4 {1.000 um} 4.8800 0.5000}} {2.0000 0.0000 0.0630 0.6300} \
    "PASS cell interdigit of [case interdigit]: d1 centroid x 2.8800 um, d2 centroid x 4.8800 um, offset 2.0000 um, not judged for interdigit"]

test centroid-interdigit-as-centroid {an ABAB pair fails the centroid style} -body {
    lassign [result interdigit-as-centroid] status output
    list $status [string match "FAIL cell interdigit of *offset 2.0000 um over the limit of 0.0630 um" [verdict $output]]
} -result {1 1}

# Wiring faults

foreach {name pattern} {
    both_drains  {finger at x 6.5650 um, y 0.5000 um reaches both drains, d2 and d1}
    shorted      {finger at x * reaches both drains, *d1,d2*}
    dummies_only {no finger on drain d1 or d2}
    no_d2_label  {no net is labelled d2}
    half_gate    {extraction reports Expected two polygons on diff * at x 7.7300 um, y 0.5000 um}
    no_layers    {no shape on any of the layers Activ, *}
} {
    test centroid-$name "the $name case fails" -body {
        result $name
    } -match glob -result [list 1 "FAIL cell $name of [case $name]: $pattern"]
}

# Cells, files and arguments

test centroid-two-tops {a file with two top cells needs a cell name} -body {
    result two_tops
} -result [list 1 "FAIL [case two_tops]: several top cells (interdigit, matched), name one"]

test centroid-named-cell {a named cell of a file with two top cells is checked} -body {
    lassign [result named-cell] status output
    list $status [dict get [report $output] cell] [string match "PASS cell matched of *" [verdict $output]]
} -result {0 matched 1}

test centroid-missing-cell {a missing cell fails and names the cells there} -body {
    result missing-cell
} -result [list 1 "FAIL [case two_tops]: no cell nokit (cells: interdigit, matched)"]

test centroid-missing-file {a missing file fails} -body {
    result nowhere
} -result [list 1 "FAIL [case nowhere]: no such file"]

foreach {name message} {
    cut_half   {the GDS file is cut short (no end of library record)}
    cut_end    {the GDS file is cut short (no end of library record)}
    text       {not a GDS file (no GDS header record)}
    empty      {the file is empty}
    bad_record {cannot read the GDS file (*}
} {
    test centroid-garbled-$name "the garbled file $name.gds fails" -body {
        result $name
    } -match glob -result [list 1 "FAIL [case $name]: $message"]
}

test centroid-no-kit {a kit that is not there fails} -body {
    result no-kit
} -result [list 1 "FAIL [case matched]: no ihp-sg13g2 kit with libs.tech/klayout/tech/sg13g2.lyp under PDK_ROOT=[file join $scratch nokit]"]

test centroid-no-style {a run without a style fails} -body {
    lassign [result no-style] status output
    list $status [verdict $output]
} -result {1 {FAIL centroid: the following arguments are required: --style}}

test centroid-same-drains {one net named as both drains fails} -body {
    lassign [result same-drains] status output
    list $status [verdict $output]
} -result {1 {FAIL centroid: --drains names d1 twice}}

# Built pairs. Their finger counts and widths come from designs/*.tcl, and
# the centroids are printed for the record.

foreach {name style fingers} {
    xcp             centroid   16
    pair_interdigit interdigit 6
} {
    test centroid-built-$name "the check reads the built $name in full" -body {
        lassign [result built-$name] status output
        puts $output
        set report [report $output]
        set devices [dict get $report devices]
        list $status [dict get $report cell] [lmap drain {d1 d2} {lrange [dict get $devices $drain] 0 1}] \
            [centroids_named $report] [string match "PASS cell $name of *" [dict get $report verdict]]
    } -result [list 0 $name [list [list $fingers {5.000 um}] [list $fingers {5.000 um}]] 1 1]
}

# The centroid of xcp by hand. Each unit is two fingers of pitch
# L + 2 * 0.19 = 0.51 um with 0.15 um of diffusion at each side, so it is
# 1.32 um wide, and units and dummies are 0.30 um apart. The left dummy of
# two fingers starts the row at x = 0 and is 1.32 um wide, so unit k has
# its centre at 1.32 + 0.30 + 0.66 + 1.62 k = 2.28 + 1.62 k um. Both devices
# hold eight of the sixteen units, and their positions k add up to 60 for
# each, so both centroids lie at 2.28 + 1.62 * 7.5 = 14.43 um.

test centroid-built-xcp-by-hand {the check's centroids of xcp agree with the unit pitch} -body {
    lassign [result built-xcp-hand] status output
    set devices [dict get [report $output] devices]
    set expected [expr {2.28 + 1.62 * 60 / 8.0}]
    lmap drain {d1 d2} {expr {abs([lindex [dict get $devices $drain] 2] - $expected) < 0.0005}}
} -result {1 1}

file delete -force $scratch
cleanupTests
