#!/usr/bin/env tclsh
# The filter's schematic at the sizing's own codes, uncalibrated, against
# the sizing's ideal filter, so that a wrong capacitance or inverter shows.

set second_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $second_root benches reference_check.tcl]
source [file join $second_root benches ladder_peer.tcl]

namespace eval second_response {
    variable root $::second_root
    variable pi 3.141592653589793
    variable point {tt 27}

    # Differences of the schematic from the ideal filter, in percent of
    # the ideal's. C12 10 % high widens the passband by about 5 %, which
    # the bandwidth limit must fail.
    variable limits {f0 1.0 bw 2.5}

    # The resonator's sweep around f0, as shares, and its points
    variable sweep {low 0.9 high 1.1 points 401}

    # Bisection steps of the ideal resonators' loss
    variable search {steps 60}

    # The cells under the filter, as make views writes them
    variable cells {models/inductor3.spice spice/lres.spice spice/xcp.spice spice/qdac.spice spice/ftrim.spice}

    variable number $::bench_reading::number
}

# Codes
#
# The sizing's f code at the point, and its Q code at -3 dB rounded up to
# the first whole code that meets the loss. At the code of cancellation the
# resonator's net conductance is near zero and of either sign, so its
# unloaded Q, which sets the ideal filter's loss, is not defined there.
proc second_response::codes {sizing} {
    variable point
    set top [lindex [tauvane::size::code_limits] 0]
    set f_code [dict get $sizing rows $point code]
    set needed [dict get $sizing mirror codes $point needed]
    set q_code [expr {int(ceil($needed - 1e-9))}]
    if {$q_code < 0 || $q_code > $top} {
        error "the sizing's Q code at -3 dB is [format %.2f $needed], outside 0 to $top"
    }
    return [dict create f $f_code q $q_code]
}

# The filter's netlist
#
# The subcircuit filt of the built netlist, which must be there whole
proc second_response::filter_text {build} {
    set path [file join $build spice filt.spice]
    if {![file exists $path]} {
        error "no filter netlist $path; run make views first"
    }
    set text [bench_reading::read_text $path]
    if {![regexp {(?s)(?:^|\n)(\.subckt filt [^\n]*\n.*?\n\.ends)\s*(?:\n|$)} $text - subcircuit]} {
        error "$path holds no whole subcircuit filt"
    }
    return $subcircuit
}

# A copy of the filter whose MIMs with names matching a pattern hold a
# factor more capacitance at tt. Each stays a square, whose side is solved
# from the kit model's area and edge capacitance. count is how many must
# match.
proc second_response::scaled {text pattern count factor} {
    set area [dict get $tauvane::size::mim area]
    set edge [dict get $tauvane::size::mim edge]
    set result {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^(\S+)( \S+ \S+ cap_cmim) w=([0-9.]+)u l=([0-9.]+)u(.*)$} $line - name nodes w l rest]
                && [string match $pattern $name]} {
            if {$w != $l} {
                error "$name is $w um by $l um, not a square"
            }
            set capacitance [expr {$factor * ($area * $w * $w + 4 * $edge * $w)}]
            set side [expr {(sqrt((4 * $edge) ** 2 + 4 * $area * $capacitance) - 4 * $edge) / (2 * $area)}]
            set line [format "%s%s w=%.4fu l=%.4fu%s" $name $nodes $side $side $rest]
            incr found
        }
        lappend result $line
    }
    if {$found != $count} {
        error "the filter has $found MIMs $pattern, not $count"
    }
    return [join $result \n]
}

# Decks
#
# The filter between 50 ohm ports, driven with 2 V so that v(rfout) is
# S21, from an ideal supply, with its codes on fixed sources. The supply
# leads and the spirals' stray couplings are left out, as the sizing
# leaves them out.
proc second_response::filter_deck {build text codes f0} {
    variable point
    variable cells
    set f_code [dict get $codes f]
    set q_code [dict get $codes q]
    set lines [list "* The filter's schematic at f code $f_code and Q code $q_code, written by benches/second_response.tcl" \
        {*}[reference_check::header {*}$point] \
        {*}[bench_reading::includes second_response [lmap cell $cells {file join $build $cell}]] \
        $text \
        "Xfilt rfin rfout q0 q1 q2 q3 q4 f0 f1 f2 f3 vdd 0 filt" \
        "Vdd vdd 0 $tauvane::size::supply" \
        "Vrf source 0 dc 0 ac 2" \
        "Rsource source rfin 50" \
        "Rload rfout 0 50" \
        {*}[code_sources $f_code $q_code]]
    return "[join $lines \n]\n[ladder_peer::control rfout $f0]"
}

proc second_response::code_sources {f_code q_code} {
    set lines {}
    foreach {prefix bits code} [list q 5 $q_code f 4 $f_code] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "V$prefix$bit $prefix$bit 0 [expr {($code >> $bit) & 1 ? $tauvane::size::supply : 0}]"
        }
    }
    return $lines
}

# One resonator of the filter at the codes, its X and Y driven by a
# floating 1 A, its other resonators and its inverters left out; the first
# Q mirror stays, because its diode closes the loop reference. X carries
# the sizing's load of C01 as a shunt and C12, the port's share of loss
# left out, so that the resonator is unloaded.
proc second_response::resonator_deck {build text sizing position codes} {
    variable point
    variable cells
    set index [dict get {end 1 middle 2} $position]
    set f0 [dict get $sizing f0]
    set body {}
    foreach line [lrange [split $text \n] 1 end-1] {
        if {[regexp {^(xl|xp|xq|xb|XCF|XCB)(\d)(?:_\d+)? } $line - part owner] && $owner != $index
                && !($part eq "xq" && $owner == 1)} {
            continue
        }
        if {[regexp {^XC[IC]\d } $line] || [string match {\**} $line]} {
            continue
        }
        lappend body [regsub -all {\mvss\M} $line 0]
    }
    set load [lindex [dict get $sizing positions $position] 0]
    set lines [list "* One resonator of the filter at f code [dict get $codes f] and Q code [dict get $codes q], written by benches/second_response.tcl" \
        {*}[reference_check::header {*}$point] \
        {*}[bench_reading::includes second_response [lmap cell $cells {file join $build $cell}]] \
        {*}$body \
        "Vdd vdd 0 $tauvane::size::supply" \
        [format "Cload x$index 0 %.6e" $load] \
        "Iac y$index x$index dc 0 ac 1" \
        {*}[code_sources [dict get $codes f] [dict get $codes q]]]
    return [join [concat $lines [measure_lines x$index y$index $f0]] \n]
}

# The admittance across two nodes driven by a floating 1 A: where its
# susceptance crosses zero going up, its conductance there and the slopes
# of both
proc second_response::measure_lines {plus minus f0} {
    variable sweep
    set low [expr {[dict get $sweep low] * $f0}]
    set high [expr {[dict get $sweep high] * $f0}]
    return [list ".control" "set num_threads=1" "set numdgt=10" \
        "ac lin [dict get $sweep points] $low $high" \
        "let admittance = 1 / (v($plus) - v($minus))" \
        "let susceptance = imag(admittance)" \
        "let conductance = real(admittance)" \
        "let slope = deriv(susceptance) / (2 * pi)" \
        "let fall = deriv(conductance)" \
        "meas ac crossing when susceptance=0 rise=1" \
        "meas ac loss find conductance at=crossing" \
        "meas ac rise find slope at=crossing" \
        "meas ac tilt find fall at=crossing" \
        "let resonance_hz = crossing" "let resonance_g = loss" "let resonance_slope = rise" \
        "let resonance_tilt = tilt" \
        "print resonance_hz resonance_g resonance_slope resonance_tilt" \
        ".endc" ".end"]
}

# The resonator's loss: its resonance, its conductance there, its unloaded
# Q, (w/2) dB/dw over G, and the slope of G against frequency in S/Hz
proc second_response::resonator_loss {output} {
    variable pi
    set values [dict create]
    foreach name {resonance_hz resonance_g resonance_slope resonance_tilt} {
        dict set values $name [bench_reading::figure $output $name]
    }
    dict with values {}
    if {!($resonance_hz > 0 && $resonance_slope > 0)} {
        error "the resonator's resonance $resonance_hz Hz with slope $resonance_slope S/(rad/s) is no resonance"
    }
    if {!($resonance_g > 0)} {
        error "the resonator's conductance at resonance is $resonance_g S, so it is not lossy; its Q is undefined"
    }
    return [dict create frequency $resonance_hz conductance $resonance_g \
        q [expr {$pi * $resonance_hz * $resonance_slope / $resonance_g}] tilt $resonance_tilt]
}

# The ideal filter of the sizing with the loss of the schematic's
# resonators. Near the Q code the net loss is the small difference of the
# spiral's, which falls as 1/w^2 across the passband, and the pair's, so
# it crosses zero inside the passband, and its tilt moves the passband's
# edges by about as much as a code step. Each ideal resonator therefore
# holds a series resistance in its halves, which gives the measured tilt
# at f0, and a flat conductance across its tank, which gives the measured
# unloaded Q at f0.
proc second_response::ideal_deck {sizing losses} {
    variable pi
    set ideal [dict get $sizing ideal]
    set f0 [dict get $ideal f0]
    set omega [expr {2 * $pi * $f0}]
    set inductance [dict get $ideal L_diff]
    set coupling [dict get $ideal k]
    set resonance [expr {1.0 / ($omega ** 2 * $inductance)}]
    set text [ladder_peer::inverter_deck $ideal]
    set flats {}
    foreach index {1 2 3} position {end middle end} {
        set loss [dict get $losses $position]
        lassign [spiral_loss [expr {$omega * $inductance}] [dict get $loss tilt] $f0] resistance reactance added
        set half [format %.10e [expr {$reactance / $omega / (2 * (1 + $coupling))}]]
        set resistor [format %.6e [expr {$resistance / 2}]]
        set tank [format %.10e [expr {[dict get $ideal $position C_tank] + $added / $omega}]]
        set count [regsub -line "^La$index x$index 0 \\S+\$" $text \
            "Ra$index ra$index 0 $resistor\nLa$index x$index ra$index $half" text]
        incr count [regsub -line "^Lb$index 0 y$index \\S+\$" $text \
            "Rb$index 0 rb$index $resistor\nLb$index rb$index y$index $half" text]
        incr count [regsub -line "^Ctank$index x$index y$index \\S+\$" $text "Ctank$index x$index y$index $tank" text]
        if {$count != 3} {
            error "the ideal deck lacks a half or the tank of resonator $index"
        }
        set series [expr {$resistance / ($resistance ** 2 + $reactance ** 2)}]
        set flat [expr {$omega * $resonance / [dict get $loss q] - $series}]
        append flats [format "Rloss$index x$index y$index %.6e\n" [expr {1.0 / $flat}]]
    }
    set at [string first "\n.control" $text]
    return "[string range $text 0 $at]$flats[string range $text $at+1 end]"
}

# The lossy spiral that takes the place of a lossless one of reactance X
# at f0: its series resistance R, its reactance and the susceptance to add
# across the tank. The spiral's Q is only about 6, so a resistance alone
# would lower the resonance by about 1/(2Q^2), 1.3 %, and the slope b_X,
# which sets the coupling of the inverters, as well. A reactance
# X' with X'^3 X = (R^2 + X'^2)^2 and added susceptance keep both, and
# R is found by bisection so that the conductance falls with frequency
# at the measured tilt.
proc second_response::spiral_loss {reactance tilt f0} {
    variable search
    set fall [expr {-$tilt}]
    set most [expr {$reactance / 4}]
    if {!($fall > 0)} {
        error "the resonator's conductance does not fall with frequency (tilt $tilt S/Hz), so no series resistance gives it"
    }
    if {[series_fall $reactance $most $f0] < $fall} {
        error "the resonator's conductance falls faster (tilt $tilt S/Hz) than a series resistance up to X/4 gives"
    }
    set lower 0.0
    set upper $most
    for {set step 0} {$step < [dict get $search steps]} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[series_fall $reactance $middle $f0] < $fall} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set resistance [expr {($lower + $upper) / 2}]
    set kept [kept_reactance $reactance $resistance]
    set added [expr {$kept / ($resistance ** 2 + $kept ** 2) - 1.0 / $reactance}]
    return [list $resistance $kept $added]
}

# How fast the conductance of a series R and X' falls at f0, in S/Hz
proc second_response::series_fall {reactance resistance f0} {
    set kept [kept_reactance $reactance $resistance]
    return [expr {2 * $resistance * $kept ** 2 / ($f0 * ($resistance ** 2 + $kept ** 2) ** 2)}]
}

# The root of X'^3 X = (R^2 + X'^2)^2 between X/2 and X, which is the only
# one there for R up to X/4
proc second_response::kept_reactance {reactance resistance} {
    variable search
    set lower [expr {$reactance / 2}]
    set upper $reactance
    for {set step 0} {$step < [dict get $search steps]} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {$middle ** 3 * $reactance > ($resistance ** 2 + $middle ** 2) ** 2} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {($lower + $upper) / 2}]
}

# Figures
#
# Comparison
#
# One row for each figure: name, ideal, schematic, difference in percent of
# the ideal's, limit and pass or fail
proc second_response::compare {ideal schematic} {
    variable limits
    variable number
    set rows {}
    foreach name {f0 bw} {
        foreach {what figures} [list ideal $ideal schematic $schematic] {
            if {![dict exists $figures $name]} {
                error "the $what filter has no $name"
            }
            if {![regexp "^$number\$" [dict get $figures $name]]} {
                error "the $what filter's $name '[dict get $figures $name]' is no number"
            }
        }
        set reference [dict get $ideal $name]
        if {!($reference > 0)} {
            error "the ideal filter's $name $reference is not positive"
        }
        set difference [expr {([dict get $schematic $name] - $reference) * 100.0 / $reference}]
        set limit [dict get $limits $name]
        lappend rows [list $name $reference [dict get $schematic $name] $difference $limit \
            [expr {abs($difference) <= $limit ? "pass" : "fail"}]]
    }
    return $rows
}

# One line for each figure outside its limit, or one line of pass
proc second_response::verdict {rows} {
    if {[llength $rows] != 2} {
        error "the comparison has [llength $rows] rows, not 2"
    }
    set lines {}
    foreach row $rows {
        if {[lindex $row end] ne "pass"} {
            lappend lines "FAIL second response: [lindex $row 0] outside the limit"
        }
    }
    if {[llength $lines]} {
        return [join $lines \n]
    }
    return "PASS second response"
}

proc second_response::lines {rows} {
    set result {}
    foreach row $rows {
        lassign $row name reference value difference limit outcome
        set label [dict get {f0 f0 bw {3-dB bandwidth}} $name]
        lappend result [format "%s: ideal %.3f MHz, schematic %.3f MHz, %+.3f %% (limit %g %%), %s" \
            $label [expr {$reference / 1e6}] [expr {$value / 1e6}] $difference $limit $outcome]
    }
    return $result
}

# Whole run
#
# Runs the filter, its end and middle resonators and the ideal filter in
# folder, all at the sizing's codes, and returns the figures and the rows.
# Each change is a pattern of MIM names, how many must match and a factor
# on their capacitance.
proc second_response::run {folder build sizing {changes {}}} {
    set text [filter_text $build]
    foreach change $changes {
        set text [scaled $text {*}$change]
    }
    set codes [codes $sizing]
    set schematic [ladder_peer::figures [ladder_peer::simulate $folder filter [filter_deck $build $text $codes [dict get $sizing f0]]]]
    set losses [dict create]
    foreach position {end middle} {
        set output [ladder_peer::simulate $folder resonator_$position \
            [resonator_deck $build $text $sizing $position $codes]]
        dict set losses $position [resonator_loss $output]
    }
    set ideal [ladder_peer::figures [ladder_peer::simulate $folder ideal [ideal_deck $sizing $losses]]]
    return [dict create codes $codes schematic $schematic losses $losses ideal $ideal rows [compare $ideal $schematic]]
}

# Options: --scale PATTERN COUNT FACTOR runs a copy of the filter whose
# MIMs matching the pattern, count of them, hold a factor more capacitance
proc second_response::options {arguments} {
    variable number
    set changes {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word ne "--scale"} {
            error "unknown option '$word' (known: --scale PATTERN COUNT FACTOR)"
        }
        if {[llength $arguments] < 3} {
            error "--scale needs a pattern of MIM names, a count and a factor"
        }
        set arguments [lassign $arguments pattern count factor]
        if {![string is integer -strict $count] || $count < 1} {
            error "--scale needs a count of at least 1, not '$count'"
        }
        if {![regexp "^$number\$" $factor] || !($factor > 0)} {
            error "--scale needs a positive factor, not '$factor'"
        }
        lappend changes [list $pattern $count $factor]
    }
    return $changes
}

proc second_response::main {arguments} {
    variable root
    variable point
    set changes [options $arguments]
    set sizing [tauvane::size::run second_response {-f0 1.55e9 -bw 0.05}]
    set result [run [file join $root build second_response] [file join $root build] $sizing $changes]
    foreach change $changes {
        lassign $change pattern count factor
        puts "a copy of the filter whose $count MIMs $pattern hold $factor times their capacitance"
    }
    puts [format "sizing's codes at tt and 27 C: f code %d, Q code %d" \
        [dict get $result codes f] [dict get $result codes q]]
    foreach position {end middle} {
        set loss [dict get $result losses $position]
        set predicted [dict get [tauvane::size::resonator_figures $sizing $point $position] frequency]
        puts [format "%s resonator: resonance %.2f MHz in the schematic, %.2f MHz in the sizing; unloaded Q %.1f, conductance %.4f mS falling %.3f mS per 100 MHz" \
            $position [expr {[dict get $loss frequency] / 1e6}] [expr {$predicted / 1e6}] [dict get $loss q] \
            [expr {[dict get $loss conductance] * 1e3}] [expr {-[dict get $loss tilt] * 1e11}]]
    }
    foreach line [lines [dict get $result rows]] {
        puts $line
    }
    set verdict [verdict [dict get $result rows]]
    puts $verdict
    return [string match PASS* $verdict]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {second_response::main $argv} passed]} {
        puts "FAIL second response: $passed"
        exit 2
    }
    exit [expr {$passed ? 0 : 1}]
}
