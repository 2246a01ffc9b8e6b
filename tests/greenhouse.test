# Tests of checks/greenhouse.py

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set check [file join $root checks greenhouse.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-greenhouse-[pid]]
set cases [file join $scratch cases]

# The synthetic spirals are drawn once. A failure here stops the file before
# its summary line, so that no expected failure can pass on a missing case.
exec [python] [file join $root tests cases spiral_cases.py] $cases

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

# A full report as a dict: the cell, turns, segments and leads of its
# summary line, its figures by name, and its closing PASS and FAIL lines as
# {verdict text}. Every line must be read, the summary must come first and
# the verdicts last, or the report is refused.
proc report {output} {
    set lines [split $output \n]
    if {![regexp {^greenhouse (\S+): (\d+) turns?, (\d+) segments, (\d+) radial leads left out$} \
            [lindex $lines 0] - cell turns segments leads]} {
        error "no summary line first in:\n$output"
    }
    set figures {}
    set verdicts {}
    foreach line [lrange $lines 1 end] {
        if {$verdicts eq "" && [regexp {^([a-z0-9_]+) = (-?\d+\.\d+)$} $line - name value]} {
            if {[dict exists $figures $name]} {
                error "figure $name twice in:\n$output"
            }
            dict set figures $name $value
        } elseif {[regexp "^(PASS|FAIL) greenhouse $cell: (.+)\$" $line - verdict text]} {
            lappend verdicts [list $verdict $text]
        } else {
            error "unread line '$line' in:\n$output"
        }
    }
    if {![dict exists $figures inductance_nh]} {
        error "no inductance in:\n$output"
    }
    return [dict create cell $cell turns $turns segments $segments leads $leads figures $figures verdicts $verdicts]
}

# The one line of a run that stopped before any figure
proc failure {output} {
    set lines [split $output \n]
    if {[llength $lines] != 1 || ![regexp {^FAIL (.+)$} $output - message] || [regexp {^FAIL greenhouse } $output]} {
        error "not a single failure line:\n$output"
    }
    return $message
}

# Status and report of a case
proc outcome {name args} {
    lassign [run [case $name] {*}$args] status output
    return [list $status [report $output]]
}

proc figure {report name} {
    return [dict get $report figures $name]
}

proc inductance {name args} {
    lassign [outcome $name {*}$args] status report
    if {$status != 0} {
        error "$name fails: $report"
    }
    return [figure $report inductance_nh]
}

proc within {value expected limit} {
    return [expr {abs($value / $expected - 1) <= $limit}]
}

proc percent {value expected} {
    return [format %+.2f [expr {100 * ($value / $expected - 1)}]]
}

# The thickness in um of a metal in the kit's ITF stack, which the check reads too
proc thickness {metal} {
    return [expr {[dict get [tauvane::inductor::stack [tauvane::inductor::itf_path] $metal] thickness] * 1e6}]
}

# Closed forms in nH, lengths in um. mu0 / 2 pi is 2e-4 nH/um.

# A bar by Greenhouse and Grover, as the check sums it
proc bar {length width thick} {
    set size [expr {$width + $thick}]
    return [expr {2e-4 * $length * (log(2.0 * $length / $size) + 0.50049 + $size / (3.0 * $length))}]
}

# Two parallel filaments of one length side by side (Grover)
proc filaments {length distance} {
    set ratio [expr {double($length) / $distance}]
    return [expr {2e-4 * $length * (log($ratio + sqrt(1 + $ratio * $ratio)) - sqrt(1 + 1 / ($ratio * $ratio)) + 1 / $ratio)}]
}

# A square loop of a bar of rectangular section, its side measured on the
# centre line (Grover; Terman's 0.008 a (ln(a / (b + c)) + 0.2235 (b + c) / a
# + 0.726) uH with a in cm)
proc square_loop {side width thick} {
    set size [expr {$width + $thick}]
    return [expr {8e-4 * $side * (log(double($side) / $size) + 0.2235 * $size / $side + 0.726)}]
}

# The project's closed form, in nH, of a spiral given in um
proc current_sheet {turns width space inner} {
    set model [tauvane::inductor::model [expr {$width * 1e-6}] [expr {$space * 1e-6}] [expr {$inner * 1e-6}] $turns]
    return [expr {[dict get $model L] * 1e9}]
}

set tm2 [thickness TopMetal2]

test greenhouse-cases-written {the case generator wrote every case} -body {
    set names {spiral wide two_turns six_turns rings ring loop bars no_marker far_marker radial_only two_markers cut text empty}
    lmap name $names {file isfile [case $name]}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# Closed forms. The loop is 200 um on its centre line, the bars 400 um long
# and 60 um apart, and both 8 um wide on TopMetal2.

test greenhouse-loop {a square loop is within 3 % of Grover's closed form} -body {
    lassign [outcome loop] status report
    set value [figure $report inductance_nh]
    set expected [square_loop 200 8 $tm2]
    puts "square loop: $value nH, Grover [format %.4f $expected] nH ([percent $value $expected] %)"
    list $status [dict get $report turns] [dict get $report segments] [dict get $report leads] [within $value $expected 0.03]
} -result {0 1 4 0 1}

# The bars carry their currents in opposite senses about the marker's
# centre, so L = 2 Lbar - 2 M. The strips' geometric mean distance differs
# from 60 um by 0.15 %, which moves L by far less than 1 %.
test greenhouse-bars {two parallel bars are within 1 % of the closed form for parallel filaments} -body {
    lassign [outcome bars] status report
    set value [figure $report inductance_nh]
    set expected [expr {2 * [bar 400 8 $tm2] - 2 * [filaments 400 60]}]
    puts "parallel bars: $value nH, closed form [format %.4f $expected] nH ([percent $value $expected] %)"
    list $status [dict get $report segments] [within $value $expected 0.01]
} -result {0 2 1}

test greenhouse-ring {one closed octagon ring is one turn of 8 segments} -body {
    lassign [outcome ring --expect-turns 1] status report
    list $status [dict get $report turns] [dict get $report segments] [dict get $report verdicts]
} -result {0 1 8 {{PASS {1 turn as expected}}}}

# The spiral of lres and closed rings of its size: 4 turns, w 8 um,
# s 2.1 um, d 125 um, whose current sheet gives 4.02 nH. The check reads
# its figures against that within 10 %, as the project does.

test greenhouse-rings {four closed rings are 4 turns within 10 % of the current sheet} -body {
    set expected [current_sheet 4 8 2.1 125]
    lassign [outcome rings --expect-turns 4 --expect-nh $expected] status report
    set value [figure $report inductance_nh]
    puts "rings: $value nH, current sheet [format %.3f $expected] nH ([percent $value $expected] %)"
    list $status [dict get $report turns] [dict get $report leads] [lmap verdict [dict get $report verdicts] {lindex $verdict 0}]
} -result {0 4 0 {PASS PASS}}

test greenhouse-spiral {the spiral is 4 turns within 10 % of the current sheet, leads left out} -body {
    set expected [current_sheet 4 8 2.1 125]
    lassign [outcome spiral --expect-turns 4 --expect-nh $expected] status report
    set value [figure $report inductance_nh]
    puts "spiral: $value nH, current sheet [format %.3f $expected] nH ([percent $value $expected] %)"
    list $status [dict get $report turns] [dict get $report leads] [lmap verdict [dict get $report verdicts] {lindex $verdict 0}]
} -result {0 4 3 {PASS PASS}}

# The innermost turn of the spiral is open between its leads, which the
# closed rings are not, so the spiral has somewhat less inductance
test greenhouse-spiral-under-rings {the spiral is below the closed rings of its size, by less than 10 %} -body {
    set spiral [inductance spiral]
    set rings [inductance rings]
    list [expr {$spiral < $rings}] [within $spiral $rings 0.10]
} -result {1 1}

# Spirals of 2 and 6 turns, w 8 um and s 2.1 um. Their leads sit where the
# 4-turn spiral's do, clear of a crossover on the bottom side, so that the
# innermost turn of the 2-turn spiral, 66.5 um in apothem, is open over
# 42.5 um between them; the current sheet counts whole turns.
foreach {name turns diameter} {two_turns 2 125 six_turns 6 150} {
    test greenhouse-$name "a spiral of $turns turns is counted and within 10 % of the current sheet" -body {
        set expected [current_sheet $turns 8 2.1 $diameter]
        lassign [outcome $name --expect-turns $turns --expect-nh $expected] status report
        set value [figure $report inductance_nh]
        puts "$name: $value nH, current sheet [format %.3f $expected] nH ([percent $value $expected] %)"
        list $status [dict get $report turns] [dict get $report leads] [lmap verdict [dict get $report verdicts] {lindex $verdict 0}]
    } -result [list 0 $turns 3 {PASS PASS}]
}

# Limits of --expect-nh and --expect-turns. X is set so that L / X - 1 is
# the given offset, from the spiral's printed inductance, whose rounding to
# 1 pH moves it by under 0.02 %; offsets of 1 and -0.5 are a factor of two.

set spiral_nh [inductance spiral]

proc expectation {offset args} {
    global spiral_nh
    set expected [format %.6f [expr {$spiral_nh / (1 + $offset)}]]
    lassign [outcome spiral --expect-nh $expected {*}$args] status report
    set verdicts [dict get $report verdicts]
    if {[llength $verdicts] != 1} {
        error "not one verdict: $verdicts"
    }
    lassign [lindex $verdicts 0] verdict text
    return [list $status $verdict [regexp {^\d+\.\d{3} nH is [-+]\d+\.\d % off \S+ nH, (within|beyond) the \d+ % tolerance$} $text]]
}

foreach {offset status verdict} {
    0.095 0 PASS
    0.105 1 FAIL
    -0.095 0 PASS
    -0.105 1 FAIL
    1.0 1 FAIL
    -0.5 1 FAIL
} {
    test greenhouse-expect-$offset "a figure [expr {100 * $offset}] % off its expectation gives $verdict" -body {
        expectation $offset
    } -result [list $status $verdict 1]
}

foreach {offset status verdict} {
    0.045 0 PASS
    0.055 1 FAIL
    -0.045 0 PASS
    -0.055 1 FAIL
} {
    test greenhouse-tolerance-$offset "with a 5 % tolerance, a figure [expr {100 * $offset}] % off gives $verdict" -body {
        expectation $offset --tolerance 0.05
    } -result [list $status $verdict 1]
}

test greenhouse-expect-text {a failed expectation says how far off it is} -body {
    lassign [run [case spiral] --expect-nh [expr {2 * $spiral_nh}]] status output
    list $status [lindex [split $output \n] end]
} -result [list 1 "FAIL greenhouse spiral: $spiral_nh nH is -50.0 % off [expr {2 * $spiral_nh}] nH, beyond the 10 % tolerance"]

foreach {turns status verdict} {
    4 0 {PASS {4 turns as expected}}
    3 1 {FAIL {4 turns counted, 3 expected}}
    5 1 {FAIL {4 turns counted, 5 expected}}
} {
    test greenhouse-turns-$turns "an expectation of $turns turns on the 4-turn spiral gives [lindex $verdict 0]" -body {
        lassign [outcome spiral --expect-turns $turns] status report
        list $status [dict get $report verdicts]
    } -result [list $status [list $verdict]]
}

test greenhouse-both-fail {a wrong count and a wrong inductance both fail, in that order} -body {
    lassign [outcome spiral --expect-turns 2 --expect-nh [expr {$spiral_nh / 2}]] status report
    list $status [lmap verdict [dict get $report verdicts] {lindex $verdict 0}]
} -result {1 {FAIL FAIL}}

# Coupling of two 256 um spirals side by side (4 turns, w 8 um, s 2.1 um,
# d 179.4 um): about 1.7 % at a 322 um pitch and about 0.5 % at 460 um,
# each held within a third of its figure. Copies side by side carry their
# currents in the same sense, so their mutual inductance is negative.

test greenhouse-coupling {two 256 um spirals couple about 1.7 % at 322 um and 0.5 % at 460 um} -body {
    lassign [outcome wide --pitch 322 --pitch 460] status report
    set near [figure $report coupling_pct_322]
    set far [figure $report coupling_pct_460]
    puts "256 um spirals: L [figure $report inductance_nh] nH, M [figure $report mutual_nh_322] nH and\
        coupling $near % at 322 um, M [figure $report mutual_nh_460] nH and coupling $far % at 460 um"
    list $status [dict get $report turns] [expr {1.13 <= $near && $near <= 2.31}] [expr {0.33 <= $far && $far <= 0.67}] \
        [expr {[figure $report mutual_nh_322] < 0 && [figure $report mutual_nh_460] < 0}]
} -result {0 4 1 1 1}

test greenhouse-coupling-figures {the coupling is 100 |M| / L, one pair of lines for each pitch} -body {
    lassign [outcome wide --pitch 460 --pitch 322] status report
    set value [figure $report inductance_nh]
    set names [dict keys [dict get $report figures]]
    set agree [lmap pitch {460 322} {
        expr {abs(100 * abs([figure $report mutual_nh_$pitch]) / $value - [figure $report coupling_pct_$pitch]) < 0.005}
    }]
    list $status $names $agree
} -result {0 {inductance_nh mutual_nh_460 coupling_pct_460 mutual_nh_322 coupling_pct_322} {1 1}}

test greenhouse-coupling-falls {the coupling falls with the pitch} -body {
    lassign [outcome wide --pitch 322 --pitch 460 --pitch 1000] status report
    set couplings [lmap pitch {322 460 1000} {figure $report coupling_pct_$pitch}]
    list $status [expr {[lindex $couplings 0] > [lindex $couplings 1] && [lindex $couplings 1] > [lindex $couplings 2]}]
} -result {0 1}

test greenhouse-pitch-over {a copy moved by less than the spiral's width fails} -body {
    lassign [run [case wide] --pitch 200] status output
    list $status [failure $output]
} -result [list 1 "cell wide of [case wide]: a copy moved by 200 um lies over the spiral, whose turns are 256.000 um wide"]

# Files, cells and markers

foreach {name message} {
    nowhere    {no such file}
    text       {not a GDS file (no GDS header record)}
    cut        {the GDS file is cut short (no end of library record)}
    empty      {the file is empty}
} {
    test greenhouse-file-$name "the file $name.gds fails" -body {
        lassign [run [case $name]] status output
        list $status [failure $output]
    } -result [list 1 "[case $name]: $message"]
}

foreach {name message} {
    no_marker   {no IND marker (IND.drawing, 27/0)}
    far_marker  {no TopMetal2 or TopMetal1 inside the IND marker}
    radial_only {no spiral segment (no track of TopMetal2 or TopMetal1 running round the centre) inside the IND marker}
    two_markers {2 IND markers, and the check reads one spiral}
} {
    test greenhouse-$name "the case $name fails" -body {
        lassign [run [case $name]] status output
        list $status [failure $output]
    } -result [list 1 "cell $name of [case $name]: $message"]
}

test greenhouse-missing-cell {a cell that the file does not hold fails} -body {
    lassign [run [case spiral] --cell absent] status output
    list $status [failure $output]
} -result [list 1 "[case spiral]: no cell absent (cells: spiral)"]

test greenhouse-no-arguments {a run without a GDS file fails} -body {
    lassign [run] status output
    list $status [lindex [split $output \n] end]
} -result {1 {FAIL greenhouse: the following arguments are required: gds}}

test greenhouse-pitch-twice {a pitch given twice fails} -body {
    lassign [run [case spiral] --pitch 322 --pitch 322.0] status output
    list $status [lindex [split $output \n] end]
} -result {1 {FAIL greenhouse: --pitch 322 is given twice}}

foreach {option value} {
    --pitch 0
    --pitch wide
    --expect-nh -4
    --expect-nh 0
    --tolerance 0
    --expect-turns 0
    --expect-turns four
} {
    test greenhouse-option$option=$value "$option $value fails" -body {
        lassign [run [case spiral] $option $value] status output
        list $status [string match "FAIL greenhouse: argument $option: invalid *" [lindex [split $output \n] end]]
    } -result {1 1}
}

# Copies of the kit's layer table under a scratch PDK_ROOT with an ITF
# stack that lacks the file, lacks TopMetal1's thickness, or doubles
# TopMetal2's to 6 um, which the square loop's inductance must follow
set tech [file join libs.tech klayout tech]
set itf [file join libs.tech parasitics itf]
set stack [read_text [file join $env(PDK_ROOT) ihp-sg13g2 $itf sg13g2_typ.itf]]
foreach kit {no_stack no_top1 thick_top2} {
    file mkdir [file join $scratch $kit ihp-sg13g2 $tech] [file join $scratch $kit ihp-sg13g2 $itf]
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 $tech sg13g2.lyp] [file join $scratch $kit ihp-sg13g2 $tech]
}
# The patterns keep what comes before the thickness's value and put the
# new value, if any, after it
foreach {kit pattern value} {
    no_top1    {(CONDUCTOR\s+TopMetal1\s*\{)\s*THICKNESS=[0-9.]+} {}
    thick_top2 {(CONDUCTOR\s+TopMetal2\s*\{\s*THICKNESS=)[0-9.]+} 6.0
} {
    if {[regsub $pattern $stack "\\1$value" text] != 1} {
        error "no $pattern in the kit's ITF stack"
    }
    set channel [open [file join $scratch $kit ihp-sg13g2 $itf sg13g2_typ.itf] w]
    puts -nonewline $channel $text
    close $channel
}

proc with_kit {root script} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $root
    catch {uplevel 1 $script} result options
    set env(PDK_ROOT) $saved
    return -options $options $result
}

test greenhouse-no-stack {a kit without its ITF stack fails} -body {
    with_kit [file join $scratch no_stack] {
        lassign [run [case loop]] status output
    }
    list $status [failure $output]
} -match glob -result [list 1 "[case loop]: cannot read the kit's stack [file join $scratch no_stack ihp-sg13g2 $itf sg13g2_typ.itf] (*)"]

test greenhouse-no-thickness {a stack without TopMetal1's thickness fails} -body {
    with_kit [file join $scratch no_top1] {
        lassign [run [case loop]] status output
    }
    list $status [failure $output]
} -result [list 1 "[case loop]: the kit's stack [file join $scratch no_top1 ihp-sg13g2 $itf sg13g2_typ.itf] gives no thickness of the conductor TopMetal1"]

test greenhouse-thickness-read {the square loop follows a 6 um TopMetal2 of the stack} -body {
    with_kit [file join $scratch thick_top2] {
        set thick [inductance loop]
    }
    set thin [inductance loop]
    list [expr {$thick < $thin}] [within $thick [square_loop 200 8 6.0] 0.03]
} -result {1 1}

file delete -force $scratch
cleanupTests
