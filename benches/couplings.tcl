#!/usr/bin/env tclsh
# Stray magnetic coupling of the filter's three spirals. The spirals are
# translated copies of lres in a row, and the pitch is the least one on the
# grid at which the Greenhouse coupling of neighbours stays within the
# limit, found by a bounded search with checks/greenhouse.py. With -write the
# mutual inductances go into an ngspice include as K elements between the
# halves of the spirals in the response bench.

set couplings_root [file dirname [file dirname [file normalize [info script]]]]
if {$couplings_root ni $auto_path} {
    set auto_path [linsert $auto_path 0 $couplings_root]
}
package require tauvane
source [file join $couplings_root benches bench_reading.tcl]

namespace eval couplings {
    variable root $::couplings_root
    variable cell lres

    # Pitch search: the grid and the limit on the neighbours' coupling, the
    # farthest pitch tried, the pitches of one greenhouse run and the most
    # runs
    variable grid 5
    variable limit_pct 0.5
    variable farthest 1000
    variable fan 8
    variable steps 6

    # The response bench holds the filter as xfilt, its spirals as xl1 to
    # xl3 and each spiral's inductor3 as XL1
    variable filter xfilt
    variable spirals {xl1 xl2 xl3}
    variable device xl1

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# The model's main inductance of each half, in nH
proc couplings::half {sizes} {
    set model [tauvane::inductor::model {*}[lmap key {w s d} {expr {[dict get $sizes $key] * 1e-6}}] \
        [dict get $sizes nr_r]]
    return [expr {[dict get $model L_half] * 1e9}]
}

# Greenhouse runs
#
# The name that greenhouse.py gives a pitch in its figures
proc couplings::pitch_name {pitch} {
    return [string map {- minus . p} [format %g $pitch]]
}

# The inductance and, for each pitch, the mutual inductance in nH and the
# coupling in percent, from the whole output of one run. Every line must be
# read and every figure must come once.
proc couplings::read_greenhouse {output cell pitches} {
    variable number
    set lines [split [string trimright $output] \n]
    set summary {^greenhouse (\S+): \d+ turns?, \d+ segments, \d+ radial leads? left out(, \d+ segments off the path from LA to LB)?$}
    if {![regexp $summary [lindex $lines 0] - found]} {
        error "greenhouse printed no summary line first but '[lindex $lines 0]'"
    }
    if {$found ne $cell} {
        error "greenhouse read cell $found, not $cell"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        if {![regexp "^(\[a-z0-9_\]+) = ($number)\$" $line - name value]} {
            error "greenhouse printed a line that cannot be read: '$line'"
        }
        if {[dict exists $figures $name]} {
            error "greenhouse printed $name twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    set names [list inductance_nh]
    foreach pitch $pitches {
        lappend names mutual_nh_[pitch_name $pitch] coupling_pct_[pitch_name $pitch]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "greenhouse printed no $name"
        }
    }
    foreach name [dict keys $figures] {
        if {$name ni $names} {
            error "greenhouse printed $name, which was not asked for"
        }
    }
    set inductance [dict get $figures inductance_nh]
    if {!($inductance > 0)} {
        error "greenhouse gave an inductance of $inductance nH"
    }
    set result [dict create inductance $inductance pitches {}]
    foreach pitch $pitches {
        set name [pitch_name $pitch]
        set coupling [dict get $figures coupling_pct_$name]
        if {$coupling < 0} {
            error "greenhouse gave a negative coupling of $coupling % at $pitch um"
        }
        dict set result pitches $pitch [dict create mutual [dict get $figures mutual_nh_$name] coupling $coupling]
    }
    return $result
}

# One run of checks/greenhouse.py on a GDS file at the given pitches, with
# each segment's current in the order of the conductor
proc couplings::greenhouse {gds cell pitches} {
    variable root
    if {![file isfile $gds]} {
        error "no GDS file $gds"
    }
    set command [list [bench_reading::python] [file join $root checks greenhouse.py] $gds --cell $cell --trace]
    foreach pitch $pitches {
        lappend command --pitch $pitch
    }
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        error "greenhouse did not start: $channel"
    }
    set output [read $channel]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "greenhouse did not run: $message"
        }
        set failure [lindex [regexp -all -inline -line {^FAIL .*$} $output] 0]
        if {$failure eq ""} {
            set failure [lindex [split [string trim $output] \n] end]
        }
        error "greenhouse exited with [lindex $code 2]: $failure"
    }
    return [read_greenhouse $output $cell $pitches]
}

# Pitch search
#
# Pitches are whole multiples of the grid beyond the least pitch, where a
# copy would still lie over the spiral. The measure is a command prefix
# that takes a list of pitches and returns the coupling in percent for each
# as a dict. Each run takes the two ends and up to fan pitches spread over
# the bracket between the farthest pitch above the limit and the nearest
# one within it, and the search ends when they are one step apart. The
# coupling must fall with the pitch, and a pitch above the limit beyond one
# within it fails the search.
proc couplings::search {measure grid limit least farthest fan steps} {
    set low [expr {int(floor($least / double($grid) + 1e-9)) + 1}]
    set high [expr {int(floor($farthest / double($grid) + 1e-9))}]
    if {$high < $low} {
        error "no pitch on the $grid um grid lies from $least to $farthest um"
    }
    set values [measured $measure [lmap index [spread $low $high $fan 1] {expr {$index * $grid}}]]
    set far [dict get $values [expr {$high * $grid}]]
    if {$far > $limit} {
        error "the coupling is $far % at [expr {$high * $grid}] um, above the $limit % limit at every pitch tried"
    }
    set count 1
    while 1 {
        lassign [bracket $values $limit] closer pitch
        if {$closer eq "" || $pitch - $closer <= $grid} {
            return [dict create pitch $pitch closer $closer couplings $values]
        }
        if {[incr count] > $steps} {
            error "the pitch search did not end in $steps runs"
        }
        set indices [spread [expr {round($closer / double($grid))}] [expr {round($pitch / double($grid))}] $fan 0]
        set values [dict merge $values [measured $measure [lmap index $indices {expr {$index * $grid}}]]]
    }
}

# Up to fan grid indices evenly inside low to high, with the ends if asked
proc couplings::spread {low high fan ends} {
    set result [expr {$ends ? [lsort -unique -integer [list $low $high]] : {}}]
    for {set j 1} {$j <= $fan} {incr j} {
        set index [expr {$low + int(round($j * ($high - $low) / double($fan + 1)))}]
        if {$index > $low && $index < $high && $index ni $result} {
            lappend result $index
        }
    }
    return [lsort -integer $result]
}

# The farthest pitch above the limit and the nearest within it, of the
# pitches measured so far; none above it gives an empty first
proc couplings::bracket {values limit} {
    set closer ""
    set pitch ""
    foreach measured [lsort -real [dict keys $values]] {
        if {[dict get $values $measured] <= $limit} {
            if {$pitch eq ""} {
                set pitch $measured
            }
        } elseif {$pitch ne ""} {
            error "the coupling rises with the pitch: [dict get $values $measured] % at $measured um, above the $limit % limit, but [dict get $values $pitch] % at $pitch um"
        } else {
            set closer $measured
        }
    }
    return [list $closer $pitch]
}

proc couplings::measured {measure pitches} {
    variable number
    set values [{*}$measure $pitches]
    foreach pitch $pitches {
        if {![dict exists $values $pitch]} {
            error "the measure gave no coupling at $pitch um"
        }
        set value [dict get $values $pitch]
        if {![regexp "^$number\$" $value] || $value < 0} {
            error "the measure gave '$value' at $pitch um, which is no coupling"
        }
    }
    return $values
}

# The couplings in percent of one greenhouse run, as the search takes them
proc couplings::greenhouse_couplings {gds cell pitches} {
    set run [greenhouse $gds $cell $pitches]
    set result {}
    foreach pitch $pitches {
        dict set result $pitch [dict get $run pitches $pitch coupling]
    }
    return $result
}

# The spiral's extent, in um, beyond which a translated copy no longer
# lies over it
proc couplings::extent {sizes} {
    set geometry [tauvane::inductor::geometry {*}[lmap key {w s d} {expr {[dict get $sizes $key] * 1e-6}}] \
        [dict get $sizes nr_r]]
    return [expr {[dict get $geometry outer] * 1e6}]
}

# The pitch of the row, and the neighbours' and the outer pair's mutual
# inductance and coupling from one final run at the pitch, twice the pitch
# and one step closer
proc couplings::row {build} {
    variable cell
    variable grid
    variable limit_pct
    variable farthest
    variable fan
    variable steps
    set gds [file join $build gds $cell.gds]
    set sizes [bench_reading::inductor_sizes [file join $build spice $cell.spice]]
    if {![file isfile $gds]} {
        error "no GDS file $gds"
    }
    set found [search [list couplings::greenhouse_couplings $gds $cell] $grid $limit_pct \
        [extent $sizes] $farthest $fan $steps]
    set pitch [dict get $found pitch]
    set closer [dict get $found closer]
    set pitches [list $pitch [expr {2 * $pitch}]]
    if {$closer ne ""} {
        lappend pitches $closer
    }
    set run [greenhouse $gds $cell $pitches]
    set neighbours [dict get $run pitches $pitch]
    if {[dict get $neighbours coupling] > $limit_pct} {
        error "the final run gives [dict get $neighbours coupling] % at $pitch um, above the $limit_pct % limit"
    }
    set result [dict create gds $gds pitch $pitch inductance [dict get $run inductance] \
        half [half $sizes] neighbours $neighbours outer [dict get $run pitches [expr {2 * $pitch}]] \
        closer $closer]
    if {$closer ne ""} {
        dict set result closer_coupling [dict get $run pitches $closer coupling]
    }
    return $result
}

# K elements
#
# A differential current from LA to LB runs through both halves in their
# positive sense, and the copies are translated, so the mutual inductance M
# of two spirals is shared by the four pairs of their halves, each with
# k = M / (4 half). The sign is plus for the sign of M and minus for the
# opposite one.
proc couplings::coefficient {mutual half sign} {
    switch -- $sign {
        plus {set factor 1.0}
        minus {set factor -1.0}
        default {error "the sign must be plus or minus, not '$sign'"}
    }
    if {!($half > 0)} {
        error "the half inductance must be positive, not '$half'"
    }
    set k [expr {$factor * $mutual / (4.0 * $half)}]
    if {!(abs($k) < 1)} {
        error "a mutual of $mutual nH on halves of $half nH gives k = $k"
    }
    return $k
}

# The K lines between the halves of spirals, given as a list of {la lb}
# inductor names, with the mutual inductances as a dict keyed by pairs of
# positions in that list, counted from 1
proc couplings::k_lines {names half mutuals sign} {
    set lines {}
    dict for {pair mutual} $mutuals {
        if {[llength $pair] != 2} {
            error "a pair of spirals must name two, not '$pair'"
        }
        lassign $pair first second
        foreach position $pair {
            if {![string is integer -strict $position] || $position < 1 || $position > [llength $names]} {
                error "there is no spiral $position of [llength $names]"
            }
        }
        if {$first >= $second} {
            error "the pair $first $second must be in order"
        }
        set k [coefficient $mutual $half $sign]
        foreach one {a b} inductor [lindex $names $first-1] {
            foreach other {a b} coupled [lindex $names $second-1] {
                lappend lines [format "Kstray_%s%s_%s%s %s %s %.7f" $first $one $second $other $inductor $coupled $k]
            }
        }
    }
    return $lines
}

# The halves of the response bench's spirals
proc couplings::filter_names {} {
    variable filter
    variable spirals
    variable device
    return [lmap spiral $spirals {
        list l.$filter.$spiral.$device.la l.$filter.$spiral.$device.lb
    }]
}

# The include for the response bench. It is written under a temporary name
# and moved into place, so that a failed run leaves no file.
proc couplings::write {path row sign} {
    variable root
    variable filter
    variable spirals
    dict with row {}
    set mutuals [dict create {1 2} [dict get $neighbours mutual] {2 3} [dict get $neighbours mutual] \
        {1 3} [dict get $outer mutual]]
    set lines [k_lines [filter_names] $half $mutuals $sign]
    set source [string map [list $root/ ""] $gds]
    set text "* Generated by benches/couplings.tcl from $source; run it again rather than editing\n"
    append text [format "* Stray couplings of %s in %s at a %g um pitch, sign %s\n" \
        [join $spirals ", "] $filter $pitch $sign]
    append text [format "* Greenhouse M %.6f nH between neighbours and %.6f nH between the outer two,\n" \
        [dict get $neighbours mutual] [dict get $outer mutual]]
    append text [format "* on halves of %.5f nH, with k = M / (4 half) on each pair of halves\n" $half]
    append text [join $lines \n]\n
    file mkdir [file dirname $path]
    set temporary $path.[pid].part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc couplings::lines {row} {
    dict with row {}
    set result [list \
        [format "couplings %s: Greenhouse sum %.3f nH, model half %.5f nH" $::couplings::cell $inductance $half] \
        "pitch_um = $pitch" \
        [format "mutual_nh = %.6f" [dict get $neighbours mutual]] \
        [format "coupling_pct = %.4f" [dict get $neighbours coupling]] \
        [format "k = %.7f" [coefficient [dict get $neighbours mutual] $half plus]] \
        [format "mutual_nh_outer = %.6f" [dict get $outer mutual]] \
        [format "coupling_pct_outer = %.4f" [dict get $outer coupling]] \
        [format "k_outer = %.7f" [coefficient [dict get $outer mutual] $half plus]]]
    if {$closer ne ""} {
        lappend result [format "coupling_pct_closer = %.4f" $closer_coupling]
    }
    return $result
}

proc couplings::main {arguments} {
    variable root
    set build [file join $root build]
    set path ""
    set sign plus
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word ni {-build -write -sign}} {
            error "unknown option '$word' (known: -build, -sign, -write)"
        }
        if {![llength $arguments]} {
            error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            -build {set build [file normalize $value]}
            -write {set path [file normalize $value]}
            -sign {
                if {$value ni {plus minus}} {
                    error "-sign must be plus or minus, not '$value'"
                }
                set sign $value
            }
        }
    }
    set row [row $build]
    foreach line [lines $row] {
        puts $line
    }
    if {$path ne ""} {
        write $path $row $sign
        puts "couplings: K elements with sign $sign in $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {couplings::main $argv} message]} {
        puts "FAIL couplings: $message"
        exit 1
    }
    exit 0
}
