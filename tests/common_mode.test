# Tests of the common-mode bench, the second simulation of the sizing's
# common-mode check

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches common_mode.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set f0 1.55e9
set runs [file join $scratch_root common_mode]
set cells [common_mode::cells [file join $root build]]

# The sizing and each run are made once, inside the first test that needs
# them, so that a failure there fails tests and never stops the file
proc sizing {} {
    global sizing
    if {![info exists sizing]} {
        set sizing [tauvane::size::bpf3 1.55e9 0.05]
    }
    return $sizing
}

proc case_run {name point position code rail {change {}}} {
    global results cells runs
    if {![info exists results] || ![dict exists $results $name]} {
        set values [dict merge [common_mode::values [sizing] $point $position $code $rail] $change]
        dict set results $name [common_mode::simulate $values $cells [file join $runs $name]]
    }
    return [dict get $results $name]
}

proc show {name predicted simulated} {
    global f0
    lassign [common_mode::compare $predicted $simulated $f0] pass lines
    puts "$name: [join $lines {; }]"
    return $pass
}

# The sizing's lowest case, and the lowest of its spiral's resonance

proc worst {} {
    return [common_mode::worst [sizing]]
}

proc spiral_case {} {
    lassign [dict get [sizing] common spiral where] corner temperature position code rail
    return [list [list $corner $temperature] $position $code $rail]
}

test common-mode-worst {at the sizing's lowest case the bench agrees and the resonance lies above 3.5 f0} -body {
    set simulated [case_run worst {*}[worst]]
    show worst [dict get [sizing] common crossings] $simulated
} -result 1

test common-mode-worst-agrees {at the sizing's lowest case every resonance agrees within 5 %} -body {
    set simulated [case_run worst {*}[worst]]
    lindex [common_mode::agreement [dict get [sizing] common crossings] $simulated] 0
} -result 1

test common-mode-spiral {at the lowest case of the spiral's resonance the bench agrees and it lies above 3.5 f0} -body {
    set simulated [case_run spiral {*}[spiral_case]]
    show spiral [tauvane::size::common_figures [sizing] {*}[spiral_case]] $simulated
} -result 1

# A changed deck: the loads on X and Y a quarter high lower the spiral's
# resonance by about 11 %, which the sizing does not hold
test common-mode-node-capacitance {loads a quarter high fail the comparison} -body {
    lassign [spiral_case] point position code rail
    set values [common_mode::values [sizing] $point $position $code $rail]
    set change [dict create load [expr {1.25 * [dict get $values load]}] balance [expr {1.25 * [dict get $values balance]}]]
    set simulated [case_run heavy {*}[spiral_case] $change]
    set predicted [tauvane::size::common_figures [sizing] {*}[spiral_case]]
    show heavy $predicted $simulated
    list [lindex [common_mode::agreement $predicted $simulated] 0] \
        [expr {[lindex $simulated end] < 0.95 * [lindex $predicted end]}]
} -result {0 1}

# The bar: with no decoupling and 0.5 nH of rail the study puts the
# resonance near 3.27 GHz. Both the sizing and the bench take the tap to
# the rail alone.
test common-mode-no-decoupling {no decoupling with 0.5 nH of rail agrees and fails the bar} -body {
    set change [dict create mos {} mim {w 0 l 0 count 0}]
    set simulated [case_run bare {tt 27} end 0 0.5e-9 $change]
    set predicted [tauvane::size::common_figures [sizing] {tt 27} end 0 0.5e-9 {}]
    set pass [show bare $predicted $simulated]
    list $pass [lindex [common_mode::agreement $predicted $simulated] 0] \
        [expr {abs([lindex $simulated 0] / 3.27e9 - 1) < 0.1}]
} -result {0 1 1}

# The limits, without ngspice

foreach {name simulated pass} {
    inside-above 1.0499 1
    past-above   1.0501 0
    inside-below 0.9501 1
    past-below   0.9499 0
} {
    test common-mode-limit-$name "the 5 % limit, $name" -body {
        lindex [common_mode::compare [list 6e9] [list [expr {$simulated * 6e9}]] $f0] 0
    } -result $pass
}

foreach {name ratio pass} {
    above 3.5001 1
    below 3.4999 0
} {
    test common-mode-bar-$name "the lowest resonance just $name 3.5 f0" -body {
        set frequency [expr {$ratio * $f0}]
        lindex [common_mode::compare [list $frequency] [list $frequency] $f0] 0
    } -result $pass
}

test common-mode-order {the resonances are paired in rising order, whatever order they come in} -body {
    list [lindex [common_mode::compare {6e9 7e9} {7e9 6e9} $f0] 0] \
        [lindex [common_mode::compare {7e9 6e9} {6e9 7e9} $f0] 0] \
        [lindex [common_mode::compare {1.6e9 6e9} {6e9 1.6e9} $f0] 0]
} -result {1 1 0}

test common-mode-count {a resonance that only one side finds fails} -body {
    list [lindex [common_mode::compare {6e9 7e9} {7e9} $f0] 0] [lindex [common_mode::compare {6e9} {6e9 7e9} $f0] 0] \
        [lindex [common_mode::compare {6e9} {} $f0] 0]
} -result {0 0 0}

test common-mode-garbled-figure {a resonance that is no number fails} -body {
    list [catch {common_mode::compare {6e9} {nan} $f0} message] $message
} -result {1 {the ngspice resonance 'nan' is no number}}

# The sweep that ngspice writes

proc sweep_text {rows} {
    set text " frequency        susceptance    \n"
    foreach row $rows {
        append text " [join $row { }] \n"
    }
    return $text
}

# From 8 to 16 GHz the susceptance rises from -3 to 1, so it crosses three
# quarters of the way, at 8 x 2^0.75 = 13.454 GHz
test common-mode-crossings {the upward crossings on the line in log frequency, and no downward one} -body {
    set data {{1e9 -1.0} {2e9 1.0} {4e9 -1.0} {8e9 -3.0} {16e9 1.0}}
    lmap frequency [common_mode::crossings $data] {format %.5g $frequency}
} -result {1.4142e+09 1.3454e+10}

test common-mode-sweep {a whole sweep is read} -body {
    set data [common_mode::sweep_data [sweep_text {{7.75e8 -1} {3.1e10 2}}] $f0]
    llength $data
} -result 2

foreach {name text pattern} [list \
    empty     ""                                                        {*holds no data*} \
    header    " frequency susceptance \n"                               {*holds no data*} \
    names     " frequency b \n 7.75e8 -1 \n 3.1e10 2 \n"                {*header is 'frequency b'*} \
    garbled   [sweep_text {{7.75e8 -1} {3.1e10 nan}}]                   {*field on line 3 of the sweep 'nan' is no number*} \
    short     [sweep_text {{7.75e8 -1} {3.1e10}}]                       {*line 3 of the sweep has 1 fields, not 2*} \
    falling   [sweep_text {{7.75e8 -1} {3.1e10 2} {3.0e10 1}}]          {*does not rise at line 4*} \
    span      [sweep_text {{7.75e8 -1} {1.55e10 2}}]                    {*short of 0.5 to 20 f0*} \
] {
    test common-mode-sweep-$name "a sweep that is $name fails" -body {
        list [catch {common_mode::sweep_data $text $f0} message] [string match $pattern $message]
    } -result {1 1}
}

# A run that fails: ngspice stops on a garbled model, and a cell that is
# not built stops the deck

test common-mode-ngspice-fails {a run that ngspice stops on fails} -body {
    lassign [worst] point position code rail
    set values [common_mode::values [sizing] $point $position $code $rail]
    set broken [dict merge $cells [dict create model [file join $root tests cases common_mode garbled_model.spice]]]
    list [catch {common_mode::simulate $values $broken [file join $runs garbled]} message] \
        [string match {ngspice failed on*} $message] [file exists [file join $runs garbled common_mode.txt]]
} -result {1 1 0}

test common-mode-missing-cell {a cell that is not built fails} -body {
    lassign [worst] point position code rail
    set values [common_mode::values [sizing] $point $position $code $rail]
    set missing [dict merge $cells [dict create pair [file join $scratch_root nowhere xcp.spice]]]
    list [catch {common_mode::simulate $values $missing [file join $runs missing]} message] \
        [string match {common_mode: no *xcp.spice; run make views first} $message]
} -result {1 1}

file delete -force $scratch_root
cleanupTests
