# Tests of benches/calibration.ctl on synthetic filters of ideal elements

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

set script [file join $root benches calibration.ctl]
set synthetic [file join $root tests cases calibration synthetic.spice]
set runs [file join $scratch_root calibration]
set pi 3.141592653589793

# The synthetic filter in SI units: one tank whose f0 falls by about 1 % a
# code from 1.68 GHz at f code 0, 26 admissible Q codes, and S21 at or below
# 0 dB up to Q code 6
set normal {inductance 1e-9 tank 8.97e-12 step 0.21e-12 loss 5.3e-3 per_code 0.2e-3 gain 4e-3}

# Closed forms of the synthetic filter

proc resonance {parameters code} {
    global pi
    dict with parameters {}
    return [expr {1.0 / (2 * $pi * sqrt($inductance * ($tank + $code * $step)))}]
}

proc conductance {parameters q {f 0}} {
    set parameters [dict merge {per_f_code 0} $parameters]
    dict with parameters {}
    return [expr {$loss - $per_code * $q + $per_f_code * $f}]
}

# The f code of the first search: the highest even code whose f0 lies at or
# above the centre, as three bits of successive approximation leave it
proc first_f {parameters centre} {
    set f 0
    for {set code 2} {$code <= 14} {incr code 2} {
        if {[resonance $parameters $code] >= $centre} {
            set f $code
        }
    }
    return $f
}

# The right codes: the f code whose f0 is nearest the centre, the highest Q
# code with a positive conductance at the first search's f code, and the
# highest Q code at or below it whose conductance at the kept f code is
# positive and whose peak S21 there, gain over conductance, is at most 1
proc right_codes {parameters centre} {
    set f 0
    for {set code 1} {$code <= 15} {incr code} {
        if {abs([resonance $parameters $code] - $centre) < abs([resonance $parameters $f] - $centre)} {
            set f $code
        }
    }
    set first [first_f $parameters $centre]
    set top 0
    for {set code 0} {$code <= 31} {incr code} {
        if {[conductance $parameters $code $first] <= 0} {
            break
        }
        set top $code
    }
    set q 0
    for {set code 0} {$code <= $top} {incr code} {
        set g [conductance $parameters $code $f]
        if {$g > 0 && [dict get $parameters gain] / $g <= 1.0} {
            set q $code
        }
    }
    return [list $f $q $top]
}

# The lower -3 dB edge at an f code and Q code, where the tank's
# susceptance is its conductance times -sqrt(10^0.3 - 1)
proc lower_edge {parameters f q} {
    global pi
    dict with parameters {}
    set capacitance [expr {$tank + $f * $step}]
    set g [expr {[conductance $parameters $q] * sqrt(pow(10, 0.3) - 1)}]
    set omega [expr {(-$g + sqrt($g * $g + 4 * $capacitance / $inductance)) / (2 * $capacitance)}]
    return [expr {$omega / (2 * $pi)}]
}

# The centre a fraction of the way from the f0 of code to that of code + 1
proc between {parameters code fraction} {
    set upper [resonance $parameters $code]
    set lower [resonance $parameters [expr {$code + 1}]]
    return [expr {$upper + $fraction * ($lower - $upper)}]
}

# Decks
#
# The response bench's conventions: code pins driven by vq0..vq4 and
# vf0..vf3, 2 V behind 50 ohm into rfin and 50 ohm on rfout. Options:
# centre and level give the .csparam values ("" leaves one out), sources the
# code sources, control the lines ahead of the include, after the lines
# behind it, netlist extra lines.
proc deck {parameters options} {
    global synthetic script
    set options [dict merge {centre 1.555e9 level 1.2 control {} after {} netlist {}
        sources {vq0 vq1 vq2 vq3 vq4 vf0 vf1 vf2 vf3}} $options]
    set text "* Calibration test deck, written by tests/calibration.test\n"
    append text ".include $synthetic\n"
    append text "Vsource source 0 dc 0 ac 2\nRsource source rfin 50\nRload rfout 0 50\nVdd vdd 0 1.2\n"
    foreach pin {q0 q1 q2 q3 q4 f0 f1 f2 f3} {
        if {"v$pin" in [dict get $options sources]} {
            append text "V$pin $pin 0 dc 0\n"
        } else {
            append text "R$pin $pin 0 1k\n"
        }
    }
    append text "xfilt rfin rfout q0 q1 q2 q3 q4 f0 f1 f2 f3 vdd 0 synthetic"
    dict for {name value} $parameters {
        append text " $name=$value"
    }
    append text "\n"
    foreach line [dict get $options netlist] {
        append text "$line\n"
    }
    foreach name {centre level} parameter {centre logic_high} {
        if {[dict get $options $name] ne ""} {
            append text ".csparam $parameter=[dict get $options $name]\n"
        }
    }
    append text ".control\nset num_threads=1\n"
    foreach line [dict get $options control] {
        append text "$line\n"
    }
    append text ".include $script\n"
    foreach line [dict get $options after] {
        append text "$line\n"
    }

    # The codes left on the pins
    append text "op\n"
    append text "let applied_f = (v(f0) + 2 * v(f1) + 4 * v(f2) + 8 * v(f3)) / 1.2\n"
    append text "let applied_q = (v(q0) + 2 * v(q1) + 4 * v(q2) + 8 * v(q3) + 16 * v(q4)) / 1.2\n"
    append text "print applied_f applied_q\n"
    return "$text.endc\n.end\n"
}

# Runs
#
# One deck in a folder of its own beside the kit's start-up file, as the
# benches run. Returns the exit status and the output.
proc simulate {name text} {
    global runs
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $kit]} {
        error "no ngspice start-up file at $kit"
    }
    set folder [file join $runs $name]
    file mkdir $folder
    file copy -force $kit $folder
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.spice 2>@1} output options]
    cd $here
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

# What a run printed: its exit status, its failure lines, its figures as
# name and value in order, and its probes
proc calibrate {name parameters {options {}}} {
    lassign [simulate $name [deck $parameters $options]] status output
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set failures [lmap {- reason} [regexp -all -inline -line {^calibration failed: (.*)$} $output] {set reason}]
    set figures [lmap {- name value} [regexp -all -inline -line {^(\S+) = (.*)$} $output] {list $name $value}]
    set probes {}
    foreach {- index step f q peak peak_mhz low high centre fbw delay verdict} [regexp -all -inline -line \
            "^calibration probe (\\d+) (\[a-z \]+): f code (\\d+), Q code (\\d+), peak ($number) dB at ($number) MHz,\
            edges ($number) and ($number) MHz, centre ($number) MHz, fbw ($number) %, group delay ($number) ns,\
            (admissible|not admissible)\$" $output] {
        lappend probes [dict create index $index step $step f $f q $q peak $peak centre $centre delay $delay verdict $verdict]
    }
    set reuses {}
    foreach {- run step f q} [regexp -all -inline -line \
            "^calibration reuse of probe (\\d+) (\[a-z \]+): f code (\\d+), Q code (\\d+), peak $number dB, centre $number MHz,\
            (?:admissible|not admissible)\$" $output] {
        lappend reuses [dict create run $run step $step f $f q $q]
    }
    set rows [lmap {- count} [regexp -all -inline -line {^No\. of Data Rows : (\d+)$} $output] {set count}]
    return [dict create status $status output $output failures $failures figures $figures probes $probes \
        reuses $reuses rows $rows]
}

# The figure of a name, printed once as a number, and rounded
proc figure {run name} {
    return [expr {round([figure_value $run $name])}]
}

proc figure_value {run name} {
    set values {}
    foreach pair [dict get $run figures] {
        if {[lindex $pair 0] eq $name} {
            lappend values [lindex $pair 1]
        }
    }
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        error "the run printed $name as '$values':\n[dict get $run output]"
    }
    return [lindex $values 0]
}

proc codes {run} {
    if {[dict get $run status] != 0 || [dict get $run failures] ne ""} {
        error "the calibration failed:\n[dict get $run output]"
    }
    return [list [figure $run cal_f_code] [figure $run cal_q_code] [figure $run cal_q_top]]
}

proc steps {run} {
    set steps {}
    foreach probe [dict get $run probes] {
        dict incr steps [dict get $probe step]
    }
    return $steps
}

# A failed run: exit 1, one failure line matching pattern, and no figures
proc refused {run pattern} {
    set failures [dict get $run failures]
    list [dict get $run status] [llength $failures] [string match $pattern [lindex $failures 0]] \
        [llength [dict get $run figures]]
}

proc probes_at {run key value} {
    return [lmap probe [dict get $run probes] {
        if {[dict get $probe $key] != $value} continue
        set probe
    }]
}

# The normal filter

test calibration-normal-codes {the normal filter calibrates to its right f and Q codes} -body {
    set run [calibrate normal $normal]
    list [codes $run] [right_codes $normal 1.555e9]
} -result {{7 6 26} {7 6 26}}

test calibration-normal-applied {the kept codes stay on the pins after the script} -body {
    set run [calibrate normal-applied $normal]
    list [figure $run applied_f] [figure $run applied_q] [figure $run cal_f_code] [figure $run cal_q_code]
} -result {7 6 7 6}

# Code 16 of the Q search, code 6 of the second f search, the f neighbour
# and the first code of the last Q search repeat earlier probes
test calibration-normal-analyses {16 analyses of 201 points, and 5 probes read from their records} -body {
    set run [calibrate normal-analyses $normal]
    list [figure $run cal_analyses] [lsort -unique [lsearch -all -inline -not [dict get $run rows] 1]] \
        [llength [lsearch -all [dict get $run rows] 201]] [steps $run] \
        [lmap reuse [dict get $run reuses] {list [dict get $reuse step] [dict get $reuse f] [dict get $reuse q]}]
} -result {16 201 16 {{f search} 3 {q top} 5 {q search} 4 {f search again} 3 {q final} 1} {{{q search} 6 16} {{f search again} 6 6} {{f neighbour} 8 6} {{q final} 7 6}}}

test calibration-normal-records {a reused record repeats its probe's peak and centre} -body {
    set run [calibrate normal-records $normal]
    set apart {}
    foreach reuse [dict get $run reuses] {
        set probe [lindex [dict get $run probes] [dict get $reuse run]-1]
        lappend apart [expr {[dict get $probe f] == [dict get $reuse f] && [dict get $probe q] == [dict get $reuse q]}]
    }
    set apart
} -result {1 1 1 1}

test calibration-normal-figures {the five figures are the only lines in the figure form, and no trace line holds ' = '} -body {
    set run [calibrate normal-figures $normal]
    list [lmap pair [dict get $run figures] {lindex $pair 0}] \
        [llength [regexp -all -inline -line {^calibration .* = .*$} [dict get $run output]]] \
        [llength [regexp -all -inline -line {^calibration .*$} [dict get $run output]]]
} -result {{cal_f_code cal_q_code cal_q_top cal_analyses cal_f_end applied_f applied_q} 0 21}

test calibration-kept-plot {cal_kept_plot names the analysis of the kept codes} -body {
    set run [calibrate kept-plot $normal {after {{setplot $cal_kept_plot} {let kept_peak = db(vecmax(mag(v(rfout))))} {print kept_peak}}}]
    set kept [lindex [lmap probe [dict get $run probes] {
        if {[dict get $probe f] != 7 || [dict get $probe q] != 6} continue
        dict get $probe peak
    }] 0]
    list [codes $run] [expr {abs([figure_value $run kept_peak] - $kept) < 1e-4}]
} -result {{7 6 26} 1}

test calibration-degrees {with ngspice's angles in degrees the codes and group delays are those in radians} -body {
    set radians [calibrate radians $normal]
    set degrees [calibrate degrees $normal {control {{set units=degrees}}}]
    list [codes $degrees] [expr {[lmap probe [dict get $degrees probes] {dict get $probe delay}]
        eq [lmap probe [dict get $radians probes] {dict get $probe delay}]}]
} -result {{7 6 26} 1}

test calibration-after-analysis {a bench that ran an analysis before the script gets the same codes} -body {
    codes [calibrate after-analysis $normal {control {op}}]
} -result {7 6 26}

# Q codes past the onset, where the AC peak of S21 falls again

# The conductance crosses zero at code 9.5 and gain at code 5.5, so code 16
# reads -4.2 dB although it lies far past the onset
set past {inductance 1e-9 tank 8.97e-12 step 0.21e-12 loss 3.8e-3 per_code 0.4e-3 gain 1.6e-3}

# The Q search probes none of the codes above the top and reads codes 16
# and 8 from the top search, so that it needs 3 analyses here
test calibration-past-onset {with code 16 past the onset and below 0 dB the Q code is found below the onset} -body {
    set run [calibrate past-onset $past]
    set first [lindex [probes_at $run step {q top}] 0]
    list [codes $run] [right_codes $past 1.555e9] [dict get $first q] [expr {[dict get $first peak] < 0}] \
        [dict get $first verdict] [lmap probe [probes_at $run step {q search}] {dict get $probe q}]
} -result {{7 5 9} {7 5 9} 16 1 {not admissible} {4 6 5}}

# The conductance crosses zero at code 6.5 and gain at code 5.25: code 6
# reads +8 dB and code 7 lies past the onset
set next {inductance 1e-9 tank 8.97e-12 step 0.21e-12 loss 2.6e-3 per_code 0.4e-3 gain 0.5e-3}

# Codes 4 and 6 of the Q search are read from the top search
test calibration-onset-next {with the onset one code above the target the Q code is the target} -body {
    set run [calibrate onset-next $next]
    list [codes $run] [right_codes $next 1.555e9] [lmap probe [probes_at $run step {q search}] {dict get $probe q}] \
        [lmap reuse [dict get $run reuses] {
            if {[dict get $reuse step] ne "q search"} continue
            dict get $reuse q
        }]
} -result {{7 5 6} {7 5 6} 5 {4 6}}

# The S21 limit: a broad tank with 0.35 dB a code, in which code 12 reads
# 0.05 dB above or below 0 dB

proc limit_case {sign} {
    set per_code 0.4e-3
    set at_twelve [expr {10e-3 * pow(10, -$sign * 0.05 / 20)}]
    return [list inductance 1e-9 tank 8.97e-12 step 0.21e-12 \
        loss [expr {$at_twelve + 12 * $per_code}] per_code $per_code gain 10e-3]
}

foreach {name sign kept} {plus 1 11 minus -1 12} {
    test calibration-s21-$name "code 12 reading [expr {$sign * 0.05}] dB gives Q code $kept" -body {
        set run [calibrate s21-$name [limit_case $sign]]
        set readings [lmap probe [probes_at $run q 12] {
            if {[dict get $probe step] ne "q search"} continue
            format %.2f [dict get $probe peak]
        }]
        list [lindex [codes $run] 1] $readings
    } -result [list $kept [format %.2f [expr {$sign * 0.05}]]]
}

# Two peaks: the normal tank and a fixed second tank 13 % below or 15 %
# above the centre, the higher of the two with a negative group delay or the
# lower one. The lower second peak reads -4 dB against -2.45 dB at Q code 0,
# inside the 3 dB of the edges, so that only edges found outward from the
# main peak give its centre.

proc second {parameters f0 gain loss} {
    global pi
    set capacitance 10e-12
    set inductance [expr {1.0 / (pow(2 * $pi * $f0, 2) * $capacitance)}]
    return [dict merge $parameters [list second_gain $gain second_inductance $inductance \
        second_tank $capacitance second_loss $loss]]
}

foreach {name f0} {below 1.35e9 above 1.78e9} {
    test calibration-peaks-higher-negative-$name "a higher peak $name with a negative group delay makes Q code 0 inadmissible" -body {
        set run [calibrate peaks-higher-$name [second $normal $f0 2e-3 -1e-3]]
        refused $run {Q code 0 is not admissible at f code 8}
    } -result {1 1 1 0}

    test calibration-peaks-lower-negative-$name "a lower peak $name with a negative group delay leaves the codes" -body {
        codes [calibrate peaks-lower-$name [second $normal $f0 0.63e-3 -1e-3]]
    } -result {7 6 26}
}

# The nearer f code, with the centre 30 % or 70 % of the way from one
# code's f0 to the next. An even code ends the search on a rejected probe
# and an odd one on a kept probe, so both are run.

foreach {code fraction kept} {
    6 0.3 6
    6 0.7 7
    9 0.3 9
    9 0.7 10
} {
    test calibration-nearer-$code-$fraction "a centre $fraction of the way from code $code to [expr {$code + 1}] keeps code $kept" -body {
        set centre [between $normal $code $fraction]
        set run [calibrate nearer-$code-$fraction $normal [list centre [format %.6e $centre]]]
        list [lindex [codes $run] 0] [lindex [right_codes $normal $centre] 0]
    } -result [list $kept $kept]
}

foreach {name centre kept} {
    below-code-15 1.43e9 15
    above-code-0  1.70e9 0
} {
    test calibration-nearer-$name "a centre $name keeps code $kept" -body {
        lindex [codes [calibrate nearer-$name $normal [list centre $centre]]] 0
    } -result $kept
}

# Admissibility

test calibration-code-zero {a filter that is unstable at Q code 0 fails} -body {
    refused [calibrate code-zero [dict replace $normal loss -0.2e-3]] {Q code 0 is not admissible at f code 8}
} -result {1 1 1 0}

# From f code 7 on the conductance falls by 4.5 mS, so Q code 6, found at
# f code 6, is past the onset at the kept f code 7, and every lower code
# there peaks above 0 dB. The walk down runs out of analyses at code 0.
test calibration-kept-inadmissible {a last Q search that runs out of analyses fails} -body {
    set parameters [dict merge $normal {drop 4.5e-3 drop_from 7}]
    set run [calibrate kept-inadmissible $parameters [list centre [format %.6e [between $normal 7 0.2]]]]
    list {*}[refused $run {the limit of 20 analyses is reached before f code 7 and Q code 0}] \
        [lmap probe [probes_at $run step {q final}] {dict get $probe q}]
} -result {1 1 1 0 {5 4 3 2 1}}

# With a gain of 5 mS the Q search keeps code 1 at f code 6, and at f code 7
# codes 1 and 0 both peak above 0 dB
test calibration-kept-none {a kept f code with no admissible Q code at or below 0 dB fails} -body {
    set parameters [dict merge $normal {gain 5e-3 drop 4.5e-3 drop_from 7}]
    set run [calibrate kept-none $parameters [list centre [format %.6e [between $normal 7 0.2]]]]
    list {*}[refused $run {no admissible Q code at f code 7 has its peak at or below 0 dB}] \
        [lmap probe [probes_at $run step {q final}] {dict get $probe q}]
} -result {1 1 1 0 0}

# With 0.6 mS less from f code 7 on, code 6 peaks above 0 dB there, and the
# last Q search walks down to code 3
test calibration-kept-lower {a kept f code with less loss keeps a lower Q code} -body {
    set parameters [dict merge $normal {drop 0.6e-3 drop_from 7}]
    set run [calibrate kept-lower $parameters [list centre [format %.6e [between $normal 7 0.2]]]]
    list [codes $run] [lmap probe [probes_at $run step {q final}] {dict get $probe q}]
} -result {{7 3 26} {5 4 3}}

# Loss that moves with the f code. The Q search runs at f code 6 and the
# kept f code is 7, so 0.25 mS a code moves the right Q code by one. A
# calibration that keeps the Q code of the search at f code 6 fails both.
foreach {name per_f_code right walk} {
    rising   0.25e-3 {7 25 31} {25 26}
    falling -0.24e-3 {7 8 19}  8
} {
    test calibration-loss-$name "a loss $name with the f code moves the Q code with it" -body {
        set parameters [dict merge $normal [list gain 2e-3 per_f_code $per_f_code]]
        set run [calibrate loss-$name $parameters]
        list [codes $run] [right_codes $parameters 1.555e9] [lmap probe [probes_at $run step {q final}] {dict get $probe q}]
    } -result [list $right $right $walk]
}

# The top at f code 6 is code 6, and at f code 7 code 7 peaks under 0 dB
test calibration-loss-top {the last Q search stops at the admissible top without probing above it} -body {
    set parameters [dict merge $next {loss 0.8e-3 per_f_code 0.3e-3 gain 0.05e-3}]
    set run [calibrate loss-top $parameters]
    list [codes $run] [right_codes $parameters 1.555e9] [lmap probe [probes_at $run step {q final}] {dict get $probe q}]
} -result {{7 6 6} {7 6 6} {}}

# Range ends: a centre beyond code 15 or code 0, and one just inside each
foreach {name centre result} {
    below-code-15  1.43e9 {15 1}
    inside-code-15 {}     {15 0}
    above-code-0   1.70e9 {0 -1}
    inside-code-0  {}     {0 0}
} {
    test calibration-end-$name "a centre $name gives f code and range end $result" -body {
        if {$name eq "inside-code-15"} {
            set centre [format %.6e [between $normal 14 0.7]]
        }
        if {$name eq "inside-code-0"} {
            set centre [format %.6e [between $normal 0 0.3]]
        }
        set run [calibrate end-$name $normal [list centre $centre]]
        list [lindex [codes $run] 0] [figure $run cal_f_end]
    } -result $result
}

test calibration-end-none {the normal filter ends on no range end} -body {
    figure [calibrate end-none $normal] cal_f_end
} -result 0

# The count of analyses

foreach {limit result} {16 {0 16} 15 {1 1 1 0} 10 {1 1 1 0}} {
    test calibration-limit-$limit "a limit of $limit analyses against the 16 the normal filter needs" -body {
        set run [calibrate limit-$limit $normal [list control [list "set cal_limit = $limit"]]]
        if {[dict get $run status] == 0} {
            list 0 [figure $run cal_analyses]
        } else {
            refused $run "the limit of $limit analyses is reached before *"
        }
    } -result $result
}

foreach {name limit} {above 21 zero 0 fraction 2.5 word many} {
    test calibration-limit-$name "a limit of $limit fails" -body {
        refused [calibrate limit-$name $normal [list control [list "set cal_limit = $limit"]]] {cal_limit * is not a whole number*}
    } -result {1 1 1 0}
}

# Missing and garbled responses

test calibration-no-edge {a tank too broad for its -3 dB edges to fall in the window fails} -body {
    refused [calibrate no-edge [dict replace $normal loss 0.2 gain 0.1]] {no lower -3 dB edge in the window at f code 8 and Q code 0}
} -result {1 1 1 0}

# The first probe's lower edge 1 MHz inside and 1 MHz outside the window,
# whose lower end is 0.8 times the centre
foreach {name shift outcome result} {
    inside  -1e6 {calibrates to f code 0} {0 0 {}}
    outside  1e6 fails                    {1 1 1 0}
} {
    test calibration-edge-$name "a lower edge 1 MHz $name the window's end $outcome" -body {
        set centre [format %.6e [expr {([lower_edge $normal 8 0] + $shift) / 0.8}]]
        set run [calibrate edge-$name $normal [list centre $centre]]
        if {[dict get $run status] == 0} {
            list 0 [lindex [codes $run] 0] [dict get $run failures]
        } else {
            refused $run {no lower -3 dB edge in the window at f code 8 and Q code 0}
        }
    } -result $result
}

test calibration-peak-outside {a resonance above the window fails} -body {
    refused [calibrate peak-outside $normal {centre 1.0e9}] {the greatest S21 at f code 8 and Q code 0 lies on the edge of the window}
} -result {1 1 1 0}

test calibration-nan {a NaN response fails} -body {
    refused [calibrate nan $normal {netlist {{Cnan_plus rfout 0 1e999} {Cnan_minus rfout 0 -1e999}}}] \
        {S21 at f code 8 and Q code 0 is not a finite number at every point}
} -result {1 1 1 0}

# A B source that depends on the frequency makes ngspice redo the operating
# point at each point, and acos of more than 1 stops the analysis at 1.6 GHz
test calibration-stopped {an AC analysis that stops part of the way fails} -body {
    refused [calibrate stopped $normal {netlist {{Bstop stop 0 V = V(rfout) * acos(hertz / 1.6e9)} {Rstop stop 0 1k}}}] \
        {the AC analysis at f code 8 and Q code 0 gave * of 201 points}
} -result {1 1 1 0}

# Missing inputs

test calibration-no-centre {a bench without the centre fails} -body {
    refused [calibrate no-centre $normal {centre {}}] {no positive centre frequency*}
} -result {1 1 1 0}

test calibration-negative-centre {a negative centre fails} -body {
    refused [calibrate negative-centre $normal {centre -1.555e9}] {no positive centre frequency*}
} -result {1 1 1 0}

test calibration-no-level {a bench without the logic level fails} -body {
    refused [calibrate no-level $normal {level {}}] {no positive logic level*}
} -result {1 1 1 0}

test calibration-no-source {a bench without vf3 fails} -body {
    refused [calibrate no-source $normal {sources {vq0 vq1 vq2 vq3 vq4 vf0 vf1 vf2}}] {no DC source vf3 for a code pin}
} -result {1 1 1 0}

file delete -force $scratch_root
cleanupTests
