#!/usr/bin/env tclsh
# Writes doc/mirror_currents.md from the mirror bench at tt, ss and ff, each at -40, 27 and 80 C

namespace eval mirror_table {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/bpf3.toml
    variable deck build/benches/mirror.spice
    variable out build/mirror_table
    variable doc doc/mirror_currents.md
    variable corners {tt ss ff}
    variable temperatures {-40 27 80}
    variable codes 32
}
source [file join $mirror_table::root benches mirror_check.tcl]

# One run of signoff sim over the nine points, as {status output}
proc mirror_table::run_bench {schematic} {
    variable root
    variable config
    variable out
    variable corners
    variable temperatures
    set command [list signoff sim $config mirror --corner [join $corners ,] \
        --at temp=[join $temperatures ,] --out $out]
    if {$schematic} {
        lappend command --schematic
    }
    puts "mirror-table: $command"
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    return [list $status $output]
}


# The figures of one run's folder, checked against each other
proc mirror_table::point_figures {folder} {
    variable codes
    lassign [bench_reading::run_point $folder qdac] process temperature log netlist

    set figures [dict create process $process temperature [expr {double($temperature)}] netlist $netlist]
    foreach name {iref_ua ratio_err_pct step_min_ua} {
        dict set figures $name [bench_reading::figure $log $name]
    }
    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend currents [bench_reading::figure $log i_code_$code]
    }
    if {[regexp -line "^\\s*i_code_$codes\\s*=" $log]} {
        error "$folder: ngspice printed more than $codes codes"
    }
    dict set figures currents $currents

    # The printed steps must be the differences of the printed currents
    set steps [bench_reading::all_figures $log step_ua]
    if {[llength $steps] != $codes - 1} {
        error "$folder: ngspice printed [llength $steps] steps, not [expr {$codes - 1}]"
    }
    for {set code 1} {$code < $codes} {incr code} {
        set difference [expr {[lindex $currents $code] - [lindex $currents $code-1]}]
        if {abs([lindex $steps $code-1] - $difference) > 1e-6 * [lindex $currents $code]} {
            error "$folder: step $code is [lindex $steps $code-1] uA, but the currents differ by $difference uA"
        }
    }
    if {abs([dict get $figures step_min_ua] - [tcl::mathfunc::min {*}$steps]) > 1e-9 * [lindex $currents end]} {
        error "$folder: step_min_ua is [dict get $figures step_min_ua] uA, not the least step"
    }
    return $figures
}

# The figures of all nine points, as a dict keyed by {corner temperature}
proc mirror_table::read_points {} {
    variable root
    variable out
    variable corners
    variable temperatures
    set folders [glob -nocomplain -type d -directory [file join $root $out spec mirror] *]
    set points [bench_reading::points $folders $corners $temperatures $out mirror_table::point_figures]
    set kinds [lsort -unique [lmap {key figures} $points {dict get $figures netlist}]]
    if {[llength $kinds] != 1} {
        error "the runs in $out used different netlists: $kinds"
    }
    return $points
}

# The printed ratio error must be the greatest at any code, recomputed
# from the printed currents, Iref and the deck's sizes
proc mirror_table::check_ratio_error {figures sizes} {
    set reference [dict get $figures iref_ua]
    set greatest 0.0
    set code 0
    foreach current [dict get $figures currents] {
        set expected [mirror_check::expected $reference $code $sizes]
        set greatest [expr {max($greatest, abs($current / $expected - 1) * 100)}]
        incr code
    }
    set printed [dict get $figures ratio_err_pct]
    if {abs($printed - $greatest) > 1e-6 * max(1.0, $greatest)} {
        error "ratio_err_pct is $printed %, but the currents give $greatest %"
    }
    return $greatest
}

# What signoff sim said of a failed run: its rows and failed runs, or else
# its last line
proc mirror_table::failure {output} {
    set lines [regexp -all -inline -line {^(?:row .*|.*\yfailed\y.*)$} $output]
    if {$lines eq ""} {
        set lines [lindex [split [string trim $output] \n] end]
    }
    return [join $lines "; "]
}

# Extracted netlist first, the schematic where that run fails. signoff sim
# also fails when a row is not met, and then neither run is tabulated.
proc mirror_table::measure {} {
    lassign [run_bench 0] status output
    if {$status == 0 && ![catch {read_points} points]} {
        return [list $points ""]
    }
    set reason [expr {$status ? [failure $output] : $points}]
    puts stderr "mirror-table: the run on the extracted netlist failed ($reason); running on the schematic"
    lassign [run_bench 1] status output
    if {$status} {
        error "signoff sim failed on the schematic too:\n$output"
    }
    return [list [read_points] $reason]
}

# The rppd and the tail voltage, as the deck gives them
proc mirror_table::deck_facts {} {
    variable root
    variable deck
    set text [bench_reading::read_text [file join $root $deck]]
    if {![regexp -line -nocase {^X\S+\s+\S+\s+iref\s+\S+\s+rppd\s.*\yw=(\S+)u\s.*\yl=(\S+)u} $text - width length]} {
        error "no rppd into iref in $deck"
    }
    set params [mirror_check::deck_params $text]
    foreach name {tail_voltage base_units unit_width reference_width reference_fingers} {
        if {![dict exists $params $name]} {
            error "no .param $name in $deck"
        }
    }
    return [dict merge $params [dict create rppd_width $width rppd_length $length]]
}

proc mirror_table::point_name {key} {
    lassign $key corner temperature
    return "$corner and $temperature C"
}

# The point where a figure is least and the one where it is greatest
proc mirror_table::extremes {points name} {
    set order [lsort -real -index 1 [lmap {key figures} $points {list $key [dict get $figures $name]}]]
    return [list [lindex $order 0] [lindex $order end]]
}

# A paragraph of sentences, wrapped at 76 characters
proc mirror_table::paragraph {sentences} {
    set lines {}
    set line ""
    foreach word [split [join $sentences " "] " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc mirror_table::summary {points facts} {
    variable corners
    variable temperatures
    foreach name {rppd_width rppd_length tail_voltage base_units unit_width reference_width reference_fingers} {
        set $name [dict get $facts $name]
    }
    set text [paragraph [list \
        "The bench `benches/mirror.sch` feeds iref of qdac from vdd through an rppd of w = $rppd_width um and l = $rppd_length um," \
        "holds out at the pair's tail voltage of $tail_voltage V, and steps the Q code from 0 to 31."]]

    # Direction of Iref with temperature at each corner
    set rising 0
    set falling 0
    foreach corner $corners {
        set values [lmap temperature $temperatures {dict get $points [list $corner $temperature] iref_ua}]
        if {$values eq [lsort -real -increasing $values] && [lindex $values 0] < [lindex $values end]} {
            incr rising
        } elseif {$values eq [lsort -real -decreasing $values] && [lindex $values 0] > [lindex $values end]} {
            incr falling
        }
    }
    if {$rising == [llength $corners]} {
        set direction "rises with temperature at every corner"
    } elseif {$falling == [llength $corners]} {
        set direction "falls with temperature at every corner"
    } else {
        set direction "does not move one way with temperature at every corner"
    }
    lassign [extremes $points iref_ua] low high
    lassign [extremes $points step_min_ua] least
    lassign [extremes $points ratio_err_pct] - worst
    append text \n [paragraph [list \
        "Iref $direction, and runs from [format %.1f [lindex $low 1]] uA at [point_name [lindex $low 0]]" \
        "to [format %.1f [lindex $high 1]] uA at [point_name [lindex $high 0]]." \
        "The design review (`doc/design_review.rst`, finding 8) quotes 239 uA at ff and -40 C" \
        "and 167 uA at ss and 80 C for a plain rppd reference, where this bench gives" \
        "[format %.1f [dict get $points {ff -40} iref_ua]] uA and [format %.1f [dict get $points {ss 80} iref_ua]] uA." \
        "Its rppd was sized differently, so the figures need not match." \
        "Every step is at least [format %.2f [lindex $least 1]] uA (at [point_name [lindex $least 0]])," \
        "so the tail current rises with the code at all nine points." \
        "It differs from Iref ($base_units + code) $unit_width / ($reference_width x $reference_fingers)" \
        "by at most [format %.2f [lindex $worst 1]] % (at [point_name [lindex $worst 0]])."]]
    return $text
}

proc mirror_table::table_row {cells} {
    return "| [join $cells { | }] |\n"
}

proc mirror_table::write_doc {points reason facts} {
    variable root
    variable doc
    variable corners
    variable temperatures
    variable codes
    variable config
    variable out
    set keys {}
    foreach corner $corners {
        foreach temperature $temperatures {
            lappend keys [list $corner $temperature]
        }
    }
    set netlist [dict get [lindex [dict values $points] 0] netlist]
    set command "signoff sim $config mirror --corner [join $corners ,] --at temp=[join $temperatures ,] --out $out"
    if {$reason ne ""} {
        append command " --schematic"
    }

    set text "# Q mirror currents\n\n"
    set sentences [list \
        "This file is generated by `make mirror-table`, which runs `tclsh benches/mirror_table.tcl`," \
        "and is not edited by hand. The figures come from `$command`"]
    if {$netlist eq "extracted"} {
        lappend sentences "on the extracted netlist of qdac, from Magic's extraction of `build/gds/qdac.gds`."
    } elseif {$reason ne ""} {
        lappend sentences "on the schematic netlist of qdac, `build/spice/qdac.spice`, because the run on the" \
            "extracted netlist failed ($reason)."
    } else {
        lappend sentences "on the schematic netlist of qdac, `build/spice/qdac.spice`, which signoff sim took" \
            "because it found no layout of qdac."
    }
    append text [paragraph $sentences]
    append text "\n[summary $points $facts]"

    append text "\n## Tail current at each code\n\n"
    append text "The current into out, in uA, at each corner and temperature.\n\n"
    append text [table_row [list Code {*}[lmap key $keys {format "%s %s C" {*}$key}]]]
    append text [table_row [lrepeat [expr {[llength $keys] + 1}] ---:]]
    for {set code 0} {$code < $codes} {incr code} {
        append text [table_row [list $code {*}[lmap key $keys {format %.1f [lindex [dict get $points $key currents] $code]}]]]
    }

    append text "\n## Reference, ratio error and step\n\n"
    foreach name {base_units unit_width reference_width reference_fingers} {
        set $name [dict get $facts $name]
    }
    append text [paragraph [list \
        "The ratio error is the largest difference of the current at any code from" \
        "Iref ($base_units + code) $unit_width / ($reference_width x $reference_fingers), as a percentage of it."]] \n
    append text [table_row [list Figure {*}[lmap key $keys {format "%s %s C" {*}$key}]]]
    append text [table_row [list --- {*}[lrepeat [llength $keys] ---:]]]
    foreach {name label format} {
        iref_ua       {Iref (uA)}              %.1f
        ratio_err_pct {ratio error (%)}        %.2f
        step_min_ua   {smallest step (uA)}     %.2f
    } {
        append text [table_row [list $label {*}[lmap key $keys {format $format [dict get $points $key $name]}]]]
    }

    # Written whole, so that a failed run leaves the last table in place
    set path [file join $root $doc]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
    puts "mirror-table: wrote $doc on the $netlist netlist"
}

# Only as a script, so that the tests can source the procedures
if {[info script] ne $argv0} {
    return
}

if {[catch {
    set facts [mirror_table::deck_facts]
    lassign [mirror_table::measure] points reason
    dict for {key figures} $points {
        mirror_table::check_ratio_error $figures $facts
    }
    mirror_table::write_doc $points $reason $facts
} message]} {
    puts stderr "mirror-table: $message"
    exit 1
}
