#!/usr/bin/env tclsh
# The filter's schematic against the sizing's ideal inverter-coupled filter,
# at tt and 27 C. The response bench calibrates the schematic and measures
# it; one resonator of the schematic at those codes gives the unloaded Q;
# the ideal filter of the sizing with that loss is the second simulation.
# Both must agree in f0 within 1 % and in 3-dB bandwidth within 15 %.

set second_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $second_root benches reference_check.tcl]
source [file join $second_root benches ladder_peer.tcl]

namespace eval second_response {
    variable root $::second_root
    variable pi 3.141592653589793
    variable point {tt 27}

    # Differences of the schematic from the ideal filter, in percent of
    # the ideal's
    variable limits {f0 1.0 bw 15.0}

    # The resonator's sweep around f0, as shares, and its points
    variable sweep {low 0.9 high 1.1 points 401}

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Decks
#
# The response bench as make views netlists it, with the kit's models at
# the point, our spiral model, and the project's root for its includes.
# The sizing leaves out the spirals' stray couplings, so the comparison
# does too; a K file given in couplings takes their place for the study.
proc second_response::response_deck {text {couplings ""}} {
    variable root
    variable point
    set lines [lassign [split $text \n] title]
    set header [list $title {*}[reference_check::header {*}$point] \
        ".param vdd=1.2" ".include [file join $root build models inductor3.spice]"]
    set found 0
    set lines [lmap line $lines {
        if {![string match {.include $ROOT/build/benches/couplings.spice} $line]} {
            set line
        } else {
            incr found
            expr {$couplings eq "" ? "* the spirals' stray couplings are left out" : ".include $couplings"}
        }
    }]
    if {$found != 1} {
        error "the response deck includes the couplings $found times, not once"
    }
    return [string map [list {$ROOT} $root] [join [concat $header $lines] \n]]
}

# The filter's subcircuit from the response deck
proc second_response::filter_lines {text} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match {.ends*} $line] && $inside} {
            return $body
        }
        if {$inside} {
            lappend body $line
        }
        if {[string match {.subckt filt *} $line]} {
            set inside 1
        }
    }
    error "the response deck holds no whole subcircuit filt"
}

# A copy of the response deck whose inverters C12 have twice the area
proc second_response::c12_doubled {text} {
    set result {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(XCC[12] \S+ \S+ cap_cmim) w=([0-9.]+)u l=([0-9.]+)u(.*)$} $line - start w l rest]} {
            set scale [expr {sqrt(2.0)}]
            set line [format "%s w=%.2fu l=%.2fu%s" $start [expr {$w * $scale}] [expr {$l * $scale}] $rest]
            incr count
        }
        lappend result $line
    }
    if {$count != 2} {
        error "the response deck has $count inverters C12, not 2"
    }
    return [join $result \n]
}

# One resonator of the filter at the calibrated codes, its X and Y driven
# by a floating 1 A, its other resonators and its inverters left out; the
# first Q mirror stays, because its diode closes the loop reference. X
# carries the sizing's load of C01 as a shunt and C12, the port's share
# of loss left out, so that the resonator is unloaded.
proc second_response::resonator_deck {text sizing position f_code q_code} {
    variable root
    variable point
    variable sweep
    set index [dict get {end 1 middle 2} $position]
    set f0 [dict get $sizing f0]
    set body {}
    foreach line [filter_lines $text] {
        if {[regexp {^(xl|xp|xq|xb|XCF|XCB)(\d)(?:_\d+)? } $line - part owner] && $owner != $index
                && !($part eq "xq" && $owner == 1)} {
            continue
        }
        if {[regexp {^XC[IC]\d } $line]} {
            continue
        }
        lappend body [regsub -all {\mvss\M} $line 0]
    }
    set load [lindex [dict get $sizing positions $position] 0]
    set subcircuits [lindex [regexp -inline {(?s)\n\.ends[^\n]*\n(.*)\n\.end\s*$} $text] 1]
    set lines [list "* One resonator of the filter at f code $f_code and Q code $q_code, written by benches/second_response.tcl" \
        {*}[reference_check::header {*}$point] ".param vdd=1.2" \
        ".include [file join $root build models inductor3.spice]" \
        {*}$body $subcircuits \
        "Vdd vdd 0 1.2" \
        [format "Cload x$index 0 %.6e" $load] \
        "Iac y$index x$index dc 0 ac 1"]
    foreach {prefix bits code} [list q 5 $q_code f 4 $f_code] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "V$prefix$bit $prefix$bit 0 [expr {($code >> $bit) & 1 ? 1.2 : 0}]"
        }
    }
    return [join [concat $lines [measure_lines x$index y$index $f0]] \n]
}

# The admittance across two nodes driven by a floating 1 A: where its
# susceptance crosses zero going up, its conductance and its slope there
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
        "meas ac crossing when susceptance=0 rise=1" \
        "meas ac loss find conductance at=crossing" \
        "meas ac rise find slope at=crossing" \
        "let resonance_hz = crossing" "let resonance_g = loss" "let resonance_slope = rise" \
        "print resonance_hz resonance_g resonance_slope" \
        ".endc" ".end"]
}

# The unloaded Q at the resonance, (w/2) dB/dw over G
proc second_response::unloaded_q {output} {
    variable pi
    set values [dict create]
    foreach name {resonance_hz resonance_g resonance_slope} {
        dict set values $name [value $output $name]
    }
    dict with values {}
    if {!($resonance_hz > 0 && $resonance_slope > 0)} {
        error "the resonator's resonance $resonance_hz Hz with slope $resonance_slope S/(rad/s) is no resonance"
    }
    if {!($resonance_g > 0)} {
        error "the resonator's conductance at resonance is $resonance_g S, so it is not lossy; its Q is undefined"
    }
    return [dict create frequency $resonance_hz conductance $resonance_g \
        q [expr {$pi * $resonance_hz * $resonance_slope / $resonance_g}]]
}

# The ideal filter of the sizing with the loss of the schematic's
# resonators. Near the Q code the net loss is the small difference of the
# spiral's, which falls as 1/w^2 across the passband, and the pair's, which
# is flat, so the ideal filter holds both: the spiral's series resistance
# at f0 in its halves and a flat conductance across each tank that leaves
# the unloaded Q of its position at f0.
proc second_response::ideal_deck {sizing qs} {
    variable pi
    set ideal [dict get $sizing ideal]
    set f0 [dict get $ideal f0]
    set omega [expr {2 * $pi * $f0}]
    set inductance [dict get $ideal L_diff]
    set resonance [expr {1.0 / ($omega ** 2 * $inductance)}]
    set resistance [lindex [tauvane::inductor::differential [dict get $sizing model] $f0 27] 0]
    set series [expr {$resistance / ($resistance ** 2 + ($omega * $inductance) ** 2)}]
    set text [ladder_peer::inverter_deck $ideal]
    set losses {}
    foreach index {1 2 3} position {end middle end} {
        set pattern "La$index x$index 0 "
        if {[string first "\n$pattern" $text] < 0} {
            error "the ideal deck has no half La$index"
        }
        set text [string map [list "\n$pattern" "\nRa$index ra$index 0 [format %.6e [expr {$resistance / 2}]]\nLa$index x$index ra$index " \
            "\nLb$index 0 y$index " "\nRb$index 0 rb$index [format %.6e [expr {$resistance / 2}]]\nLb$index rb$index y$index "] $text]
        set flat [expr {$omega * $resonance / [dict get $qs $position] - $series}]
        append losses [format "Rloss$index x$index y$index %.6e\n" [expr {1.0 / $flat}]]
    }
    set at [string first "\n.control" $text]
    return "[string range $text 0 $at]$losses[string range $text $at+1 end]"
}

# Figures
#
# A figure that a run printed, once and as a number
proc second_response::value {output name} {
    variable number
    set found [regexp -all -inline -line [format {^[ \t]*%s[ \t]*=[ \t]*(\S+)} $name] $output]
    if {[llength $found] == 0} {
        error "ngspice printed no $name"
    }
    if {[llength $found] != 2} {
        error "ngspice printed $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![regexp "^$number\$" $value]} {
        error "ngspice printed $name as '$value', which is no number"
    }
    return [expr {double($value)}]
}

proc second_response::schematic_figures {output} {
    set result [dict create]
    foreach name {f0_mhz fbw_pct f_code q_code s21_db} {
        dict set result $name [value $output $name]
    }
    dict with result {}
    if {!($f0_mhz > 0 && $fbw_pct > 0)} {
        error "the response bench measured f0 $f0_mhz MHz and fbw $fbw_pct %, which is no passband"
    }
    foreach name {f_code q_code} {
        set code [dict get $result $name]
        if {$code != round($code) || $code < 0} {
            error "the response bench printed $name $code, which is no code"
        }
        dict set result $name [expr {int(round($code))}]
    }
    return [dict create f0 [expr {$f0_mhz * 1e6}] bw [expr {$fbw_pct / 100 * $f0_mhz * 1e6}] \
        f_code [dict get $result f_code] q_code [dict get $result q_code] s21 $s21_db]
}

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

proc second_response::verdict {rows} {
    if {[llength $rows] != 2} {
        error "the comparison has [llength $rows] rows, not 2"
    }
    set failed [lmap row $rows {expr {[lindex $row end] eq "pass" ? [continue] : [lindex $row 0]}}]
    if {[llength $failed]} {
        return "FAIL second response: [join $failed {, }] outside the limit"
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
# Runs the response bench, the end and middle resonators and the ideal
# filter in folder, and returns the figures and the rows
proc second_response::run {folder deck_path copy sizing} {
    if {![file exists $deck_path]} {
        error "no response deck $deck_path; run make views first"
    }
    set text [bench_reading::read_text $deck_path]
    switch -- $copy {
        plain {}
        c12_doubled {set text [c12_doubled $text]}
        default {error "unknown copy '$copy' (known: plain, c12_doubled)"}
    }
    set schematic [schematic_figures [ladder_peer::simulate $folder response [response_deck $text]]]
    set qs [dict create]
    foreach position {end middle} {
        set output [ladder_peer::simulate $folder resonator_$position \
            [resonator_deck $text $sizing $position [dict get $schematic f_code] [dict get $schematic q_code]]]
        dict set qs $position [dict get [unloaded_q $output] q]
    }
    set ideal [ladder_peer::figures [ladder_peer::simulate $folder ideal [ideal_deck $sizing $qs]]]
    return [dict create schematic $schematic qs $qs ideal $ideal rows [compare $ideal $schematic]]
}

# The stray coupling study on the schematic: the response bench at tt and
# 27 C, calibrated each time, without the spirals' couplings and with
# them at both signs
proc second_response::stray {folder deck_path plus minus} {
    set text [bench_reading::read_text $deck_path]
    set rows {}
    foreach {name couplings} [list none "" plus $plus minus $minus] {
        if {$couplings ne "" && ![file exists $couplings]} {
            error "no K file $couplings; run make couplings first"
        }
        set figures [schematic_figures [ladder_peer::simulate $folder stray_$name [response_deck $text $couplings]]]
        lappend rows [list $name $figures]
    }
    return $rows
}

proc second_response::main {arguments} {
    variable root
    set folder [file join $root build second_response]
    set deck [file join $root build benches response.spice]
    set copy plain
    foreach word $arguments {
        switch -- $word {
            --c12-doubled {set copy c12_doubled}
            --stray {set copy stray}
            default {error "unknown option $word (known: --c12-doubled, --stray)"}
        }
    }
    if {$copy eq "stray"} {
        set rows [stray $folder $deck [file join $root build couplings plus.spice] \
            [file join $root build couplings minus.spice]]
        foreach row $rows {
            lassign $row name figures
            puts [format "couplings %-5s f code %d, Q code %d, f0 %.2f MHz, fbw %.3f %%, S21 %.2f dB" $name \
                [dict get $figures f_code] [dict get $figures q_code] [expr {[dict get $figures f0] / 1e6}] \
                [expr {100 * [dict get $figures bw] / [dict get $figures f0]}] [dict get $figures s21]]
        }
        return 1
    }
    set sizing [tauvane::size::run second_response {-f0 1.55e9 -bw 0.05}]
    set result [run $folder $deck $copy $sizing]
    set schematic [dict get $result schematic]
    puts [format "schematic at tt and 27 C: f code %d, Q code %d, S21 %.2f dB" \
        [dict get $schematic f_code] [dict get $schematic q_code] [dict get $schematic s21]]
    puts [format "unloaded Q of the schematic's resonators: end %.1f, middle %.1f" \
        [dict get $result qs end] [dict get $result qs middle]]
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
