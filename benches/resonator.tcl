#!/usr/bin/env tclsh
# One resonator of bpf3 in ngspice, driven at X with Y free, as the second
# simulation of the sizing: the resonant frequency at X and the susceptance
# slope b_X there, against the sizing's own figures at tt and 27 C.

source [file join [file dirname [file normalize [info script]]] bench_reading.tcl]

namespace eval resonator {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The sizing's figures and ngspice's must agree within this share. A
    # factor of 2 in b_X, which halves C12, must fail.
    variable tolerance 0.03

    # Sweep around f0 for the resonance and its slope, as shares of f0
    variable sweep {low 0.85 high 1.15 points 601}
}

# Deck
#
# The built cells are the spiral's own extraction, the pair and the bank,
# each from build/. The fixed MIM is one kit cap_cmim of the sizing's value,
# the loads on X and Y are the sizing's capacitances, and an ideal source
# draws the pair's tail current at the sizing's -3 dB current.
proc resonator::deck {sizing build} {
    variable sweep
    set point {tt 27}
    set row [dict get $sizing rows $point]
    set fixed [dict get $sizing layout fixed end]
    set area [dict get $tauvane::size::mim area]
    set perimeter [expr {4 * [dict get $tauvane::size::mim edge]}]
    set side [expr {(sqrt($perimeter ** 2 + 4 * $area * $fixed) - $perimeter) / (2 * $area)}]
    set load [lindex [dict get $sizing positions end] 0]
    set balance [lindex [dict get $sizing positions end] 1]
    set code [dict get $row code]
    set tail [expr {2 * [dict get $row needed]}]
    set f0 [dict get $sizing f0]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    set lines [list "* one resonator of bpf3 at tt and 27 C, driven at X with Y free"]
    foreach {library section} {cornerMOSlv.lib mos_tt cornerCAP.lib cap_typ cornerRES.lib res_typ} {
        lappend lines ".lib [file join $kit $library] $section"
    }
    lappend lines {*}[bench_reading::includes resonator [lmap cell \
        {models/inductor3.spice own/lres.spice spice/xcp.spice spice/ftrim.spice} {file join $build $cell}]]
    lappend lines ".temp 27" \
        "Vdd vdd 0 1.2" \
        "Xspiral x y vdd lres" \
        "Xpair x y tail 0 xcp" \
        "Itail tail 0 [format %.6g $tail]" \
        "Xbank x y [bits $code] 0 ftrim" \
        "Xfixed x y cap_cmim w=[format %.3f $side]u l=[format %.3f $side]u" \
        "Cload x 0 [format %.6g $load]" \
        "Cbalance y 0 [format %.6g $balance]" \
        "Iac 0 x dc 0 ac 1" \
        "Vhigh high 0 1.2" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "ac lin [dict get $sweep points] [expr {[dict get $sweep low] * $f0}] [expr {[dict get $sweep high] * $f0}]" \
        "let susceptance = imag(1 / v(x))" \
        "let rise = deriv(susceptance)" \
        "meas ac crossing when susceptance=0 rise=1" \
        "meas ac rise_at find rise at=crossing" \
        "let f_res = crossing" \
        "let b_x = crossing / 2 * rise_at" \
        "print f_res b_x" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# The code pins of the bank: each bit on the supply or on ground
proc resonator::bits {code} {
    set pins {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1 ? "high" : "0"}]
    }
    return [join $pins " "]
}

# The figures that ngspice printed, which must all be there and be numbers
proc resonator::figures {output} {
    set result [dict create]
    foreach name {f_res b_x} {
        dict set result $name [bench_reading::figure $output $name]
    }
    return $result
}

# Runs the deck in a folder of its own
proc resonator::simulate {sizing build folder} {
    global env
    file mkdir $folder
    set path [file join $folder resonator.spice]
    set channel [open $path w]
    puts $channel [deck $sizing $build]
    close $channel
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b resonator.spice 2>@1} output]
    cd $here
    if {$failed} {
        error "resonator: ngspice failed: [string range $output end-2000 end]"
    }
    return [figures $output]
}

# The sizing's own figures for the same resonator: its resonance at the
# integer code, and b_X there
proc resonator::predicted {sizing} {
    set result [tauvane::size::resonator_figures $sizing {tt 27} end]
    return [dict create f_res [dict get $result frequency] b_x [dict get $result slope]]
}

# Each figure within the tolerance, as a list of lines and a verdict
proc resonator::compare {predicted simulated} {
    variable tolerance
    set lines {}
    set pass 1
    foreach name {f_res b_x} {
        foreach side {predicted simulated} {
            set value [dict get [set $side] $name]
            if {![string is double -strict $value] || !($value > 0)} {
                error "resonator: the $side $name is '$value', not a positive number"
            }
        }
        set sizing [dict get $predicted $name]
        set simulation [dict get $simulated $name]
        set error [expr {abs($simulation / $sizing - 1)}]
        set verdict [expr {$error <= $tolerance ? "agrees" : "differs"}]
        if {$error > $tolerance} {
            set pass 0
        }
        lappend lines [format "%s: sizing %.5g, ngspice %.5g, %.2f %% apart, %s" \
            $name $sizing $simulation [expr {$error * 100}] $verdict]
    }
    return [list $pass $lines]
}

# Only as a script, so that the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set auto_path [linsert $auto_path 0 $resonator::root]
    package require tauvane
    set sizing [tauvane::size::bpf3 1.55e9 0.05]
    set simulated [resonator::simulate $sizing [file join $resonator::root build] \
        [file join $resonator::root build resonator]]
    lassign [resonator::compare [resonator::predicted $sizing] $simulated] pass lines
    puts [join $lines \n]
    puts [expr {$pass ? "resonator: PASS" : "resonator: FAIL"}]
    exit [expr {!$pass}]
}
