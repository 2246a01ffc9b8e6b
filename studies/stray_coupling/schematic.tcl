#!/usr/bin/env tclsh
# The stray-coupling study on the filter's schematic: the response bench at
# tt and 27 C, calibrated each time, without the spirals' couplings and with
# them at both signs.

set schematic_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $schematic_root benches reference_check.tcl]
source [file join $schematic_root benches ladder_peer.tcl]

namespace eval stray_schematic {
    variable root $::schematic_root
    variable point {tt 27}
}

# The response bench as make views netlists it, with the kit's models at
# the point, our spiral model, and the project's root for its includes. Its
# line that includes the couplings takes the given K file, or none.
proc stray_schematic::response_deck {text couplings} {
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

proc stray_schematic::figures {output} {
    set result [dict create]
    foreach name {f0_mhz fbw_pct f_code q_code s21_db} {
        dict set result $name [bench_reading::figure $output $name]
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
    return $result
}

proc stray_schematic::run {folder deck_path plus minus} {
    if {![file exists $deck_path]} {
        error "no response deck $deck_path; run make views first"
    }
    set text [bench_reading::read_text $deck_path]
    set rows {}
    foreach {name couplings} [list none "" plus $plus minus $minus] {
        if {$couplings ne "" && ![file exists $couplings]} {
            error "no K file $couplings; run make couplings first"
        }
        lappend rows [list $name [figures [ladder_peer::simulate $folder stray_$name [response_deck $text $couplings]]]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root $stray_schematic::root
    if {[catch {stray_schematic::run [file join $root build stray_schematic] \
            [file join $root build benches response.spice] \
            [file join $root build couplings plus.spice] [file join $root build couplings minus.spice]} rows]} {
        puts "stray-coupling: $rows"
        exit 2
    }
    foreach row $rows {
        lassign $row name figures
        dict with figures {}
        puts [format "couplings %-5s f code %d, Q code %d, f0 %.2f MHz, fbw %.3f %%, S21 %.2f dB" \
            $name $f_code $q_code $f0_mhz $fbw_pct $s21_db]
    }
}
