#!/usr/bin/env tclsh
# One resonator of bpf3 in ngspice, driven at X and Y together, as the
# second simulation of the sizing's common-mode check. The deck takes the
# case where the sizing finds its lowest common-mode resonance: its point,
# position, f code and rail, with the tap's decoupling as the kit's devices.
# Every resonance that the AC run finds must agree with the sizing's, and
# the lowest must lie above 3.5 f0.

source [file join [file dirname [file normalize [info script]]] reference_check.tcl]

namespace eval common_mode {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The sizing's resonances and ngspice's must agree within this share.
    # Loads on X and Y a quarter high move the spiral's resonance by 11 %.
    variable tolerance 0.05

    # Logarithmic sweep, as multiples of f0, and its points per decade. The
    # sizing scans the same span.
    variable sweep {low 0.5 high 20 per_decade 400}
}

# The deck's values for a case of the sizing: the kit's corner and the
# temperature, the f code and the Q code that gives the pair the sizing's
# current, the mirror's reference, the fixed MIM and the loads at the
# corner, the rail, and the decoupling's devices
proc common_mode::values {sizing point position code rail} {
    lassign $point corner temperature
    if {![dict exists $sizing rows $point]} {
        error "common_mode: the sizing has no point $corner and $temperature C"
    }
    if {$position ni {end middle}} {
        error "common_mode: the position is end or middle, not '$position'"
    }
    set scale [dict get $tauvane::size::mim scale $corner]
    lassign [dict get $sizing positions $position] load balance
    set reference [dict get $sizing reference]
    set q_code [expr {min(31, max(0, round([dict get $sizing mirror codes $point cancel])))}]
    set decoupling [dict get $sizing decoupling]
    return [dict create corner $corner temperature $temperature position $position \
        f_code $code q_code $q_code \
        iref [dict get $sizing references $reference current $point] \
        fixed [expr {[dict get $sizing layout fixed $position] * $scale}] \
        load [expr {$load * $scale}] balance [expr {$balance * $scale}] \
        rail $rail connection [dict get $tauvane::size::supply_return connection] \
        mos [dict get $decoupling mos] mim [dict get $decoupling mim] \
        f0 [dict get $sizing f0]]
}

# The code pins of a bank or a mirror: each bit on the supply or on vss
proc common_mode::pins {code count} {
    set pins {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1 ? "supply" : "0"}]
    }
    return $pins
}

# Deck
#
# The spiral is the own extraction of lres with our model, and xcp, ftrim
# and qdac are the built netlists. qdac takes its reference from an ideal
# source at the sizing's current. The tap reaches the supply through the
# rail and vss through the connection and the decoupling; with no MOS
# capacitor and no MIMs in the values the tap has the rail alone. Equal AC
# currents into X and Y drive the common mode.
proc common_mode::deck {values cells} {
    variable sweep
    dict with values {}
    set lines [list "* common mode of one resonator at $corner and $temperature C, $position, f code $f_code, [format %g [expr {$rail * 1e9}]] nH of rail" \
        {*}[reference_check::header $corner $temperature]]
    lappend lines {*}[bench_reading::includes common_mode \
        [lmap cell {model spiral pair bank mirror} {dict get $cells $cell}]]
    lappend lines "Vsupply supply 0 1.2" \
        "Lrail supply tap [format %.6g $rail]" \
        "Xspiral x y tap lres" \
        "Xpair x y source 0 xcp" \
        "Xmirror iref [join [pins $q_code 5]] source supply 0 qdac" \
        "Iref supply iref [format %.6g $iref]" \
        "Xbank x y [join [pins $f_code 4]] 0 ftrim" \
        "Cfixed x y [format %.6g $fixed]" \
        "Cload x 0 [format %.6g $load]" \
        "Cbalance y 0 [format %.6g $balance]"
    if {[dict size $mos] > 0 || [dict get $mim count] > 0} {
        lappend lines "Lconnection tap decoupling [format %.6g $connection]"
    }
    if {[dict size $mos] > 0} {
        lappend lines "XMdecoupling 0 decoupling 0 0 sg13_lv_nmos w=[dict get $mos w]u l=[dict get $mos l]u ng=[dict get $mos ng]"
    }
    for {set k 0} {$k < [dict get $mim count]} {incr k} {
        lappend lines "XCdecoupling$k decoupling 0 cap_cmim w=[dict get $mim w]u l=[dict get $mim l]u"
    }
    lappend lines "Ix 0 x dc 0 ac 1" "Iy 0 y dc 0 ac 1" \
        ".control" "set num_threads=1" \
        "ac dec [dict get $sweep per_decade] [format %.6g [expr {[dict get $sweep low] * $f0}]] [format %.6g [expr {[dict get $sweep high] * $f0}]]" \
        "let susceptance = imag(4 / (v(x) + v(y)))" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "wrdata common_mode.txt susceptance" \
        ".endc" ".end"
    return [join $lines \n]
}

# The cells' netlists under a build folder
proc common_mode::cells {build} {
    return [dict create model [file join $build models inductor3.spice] \
        spiral [file join $build own lres.spice] \
        pair [file join $build spice xcp.spice] \
        bank [file join $build spice ftrim.spice] \
        mirror [file join $build spice qdac.spice]]
}

# The sweep that ngspice wrote, as a list of {frequency susceptance}. Every
# line must hold two numbers, the frequencies must rise, and the sweep must
# cover the span of the deck.
proc common_mode::sweep_data {text f0} {
    variable sweep
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "common_mode: the sweep holds no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {frequency susceptance}} {
        error "common_mode: the sweep's header is '[join $header]', not 'frequency susceptance'"
    }
    set data {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "common_mode: line $number of the sweep has [llength $fields] fields, not 2"
        }
        foreach field $fields {
            reference_check::number $field "field on line $number of the sweep"
        }
        lassign $fields frequency value
        if {$data ne "" && !($frequency > [lindex $data end 0])} {
            error "common_mode: the sweep's frequency does not rise at line $number"
        }
        lappend data [list [expr {double($frequency)}] [expr {double($value)}]]
    }
    set first [lindex $data 0 0]
    set last [lindex $data end 0]
    if {$first > 1.001 * [dict get $sweep low] * $f0 || $last < 0.999 * [dict get $sweep high] * $f0} {
        error "common_mode: the sweep runs from [format %.4g $first] to [format %.4g $last] Hz, short of [dict get $sweep low] to [dict get $sweep high] f0"
    }
    return $data
}

# The frequencies where the susceptance crosses zero going up, each on the
# straight line in log frequency between the two points around it
proc common_mode::crossings {data} {
    set found {}
    foreach previous [lrange $data 0 end-1] next [lrange $data 1 end] {
        lassign $previous f1 b1
        lassign $next f2 b2
        if {$b1 < 0 && $b2 >= 0} {
            set share [expr {$b1 / ($b1 - $b2)}]
            lappend found [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
        }
    }
    return $found
}

# Runs the deck in a folder of its own and returns its resonances
proc common_mode::simulate {values cells folder} {
    reference_check::run_deck $folder common_mode [deck $values $cells]
    set path [file join $folder common_mode.txt]
    if {![file exists $path]} {
        error "common_mode: ngspice wrote no $path"
    }
    return [crossings [sweep_data [bench_reading::read_text $path] [dict get $values f0]]]
}

# The sizing's resonances against ngspice's, each list in rising order and
# one for one, and the lowest of ngspice's against the bar. Returns the
# verdict and its lines.
proc common_mode::compare {predicted simulated f0} {
    set bar [dict get $tauvane::size::targets cm_ratio]
    set predicted [checked $predicted sizing]
    set simulated [checked $simulated ngspice]
    reference_check::number $f0 f0
    lassign [agreement $predicted $simulated] agree lines
    if {$simulated eq ""} {
        set above 0
        lappend lines "ngspice finds no resonance from [dict get $common_mode::sweep low] to [dict get $common_mode::sweep high] f0"
    } else {
        set lowest [lindex $simulated 0]
        set above [expr {$lowest > $bar * $f0}]
        lappend lines [format "lowest resonance in ngspice: %.3f f0, %s %s f0" [expr {$lowest / $f0}] \
            [expr {$above ? "above" : "not above"}] $bar]
    }
    return [list [expr {$agree && $above}] $lines]
}

# Resonances as positive numbers in rising order
proc common_mode::checked {values side} {
    foreach value $values {
        reference_check::number $value "$side resonance"
        if {!($value > 0)} {
            error "common_mode: the $side resonance $value is not positive"
        }
    }
    return [lsort -real $values]
}

# 1 when both find as many resonances and each pair agrees within the
# tolerance, with a line for each pair
proc common_mode::agreement {predicted simulated} {
    variable tolerance
    set lines {}
    set agree 1
    if {[llength $predicted] != [llength $simulated]} {
        set agree 0
        lappend lines "the sizing finds [llength $predicted] resonances and ngspice [llength $simulated]"
    }
    foreach sized $predicted simulation $simulated {
        if {$sized eq "" || $simulation eq ""} {
            continue
        }
        set error [expr {abs($simulation / $sized - 1)}]
        if {$error > $tolerance} {
            set agree 0
        }
        lappend lines [format "resonance: sizing %.4g GHz, ngspice %.4g GHz, %.2f %% apart, %s" \
            [expr {$sized / 1e9}] [expr {$simulation / 1e9}] [expr {$error * 100}] \
            [expr {$error <= $tolerance ? "agrees" : "differs"}]]
    }
    return [list $agree $lines]
}

# The case where the sizing finds its lowest resonance
proc common_mode::worst {sizing} {
    lassign [dict get $sizing common where] corner temperature position code rail
    return [list [list $corner $temperature] $position $code $rail]
}

# Only as a script: the sizing's worst case, or the case given as
# corner/temperature position code rail_nh
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set auto_path [linsert $auto_path 0 $common_mode::root]
    package require tauvane
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set sizing [tauvane::size::bpf3 1.55e9 0.05]
    if {[llength $argv] == 0} {
        lassign [common_mode::worst $sizing] point position code rail
    } elseif {[llength $argv] == 4 && [regexp {^(tt|ss|ff)/(-?[0-9]+)$} [lindex $argv 0] - corner temperature]
            && [string is integer -strict [lindex $argv 2]] && [string is double -strict [lindex $argv 3]]} {
        set point [list $corner $temperature]
        lassign [lrange $argv 1 end] position code rail
        set rail [expr {$rail * 1e-9}]
    } else {
        puts stderr "common_mode: give no case, or corner/temperature position code rail_nh, such as ss/80 end 15 1"
        exit 2
    }
    set f0 [dict get $sizing f0]
    set values [common_mode::values $sizing $point $position $code $rail]
    set folder [file join $common_mode::root build common_mode]
    if {[catch {common_mode::simulate $values [common_mode::cells [file join $common_mode::root build]] $folder} simulated]} {
        puts stderr "common_mode: $simulated"
        exit 2
    }
    set predicted [tauvane::size::common_figures $sizing $point $position $code $rail]
    puts [format "case: %s %s C, %s resonator, f code %d, %g nH of rail" {*}$point $position $code [expr {$rail * 1e9}]]
    lassign [common_mode::compare $predicted $simulated $f0] pass lines
    puts [join $lines \n]
    puts [expr {$pass ? "common_mode: PASS" : "common_mode: FAIL"}]
    exit [expr {!$pass}]
}
