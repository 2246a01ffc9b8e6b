# Reading what the benches leave: files, sizes in um, and the run folders
# that signoff sim writes

namespace eval bench_reading {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# The Python with the klayout module that runs our layout checks; the
# Makefile gives the same default
proc bench_reading::python {} {
    global env
    set path /opt/eda/bin/python
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set path $env(PYTHON_EXE)
    }
    if {![file executable $path]} {
        error "no Python at $path; set PYTHON_EXE to a Python with the klayout module"
    }
    return $path
}

# Sizes of a cell's one inductor3 in um, from its netlist
proc bench_reading::inductor_sizes {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set lines [regexp -all -inline -line {^X\S+ \S+ \S+ \S+ \S+ inductor3 .*$} [read_text $path]]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] inductor3 devices, not one"
    }
    set sizes {}
    foreach key {w s d nr_r} {
        if {![regexp " $key=(\[0-9.\]+)(\[A-Za-z\]*)(\\s|\$)" [lindex $lines 0] - value unit]} {
            error "the inductor3 of $path has no plain $key"
        }
        if {$unit ne [expr {$key eq "nr_r" ? "" : "u"}]} {
            error "the inductor3 of $path gives $key in an unread unit"
        }
        dict set sizes $key $value
    }
    return $sizes
}

# .include lines of built netlists for a bench's deck, each of which must
# exist; who names the bench in the error
proc bench_reading::includes {who paths} {
    set lines {}
    foreach path $paths {
        if {![file exists $path]} {
            error "$who: no $path; run make views first"
        }
        lappend lines ".include $path"
    }
    return $lines
}

proc bench_reading::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A size such as 8u, in um
proc bench_reading::microns {value what} {
    variable number
    if {![regexp "^($number)u\$" $value - microns]} {
        error "$what: '$value' is not a size in um"
    }
    return $microns
}

# Every value that ngspice printed under a name, which must be numbers
proc bench_reading::all_figures {output name} {
    variable number
    set result {}
    foreach {- value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $output] {
        if {![regexp "^$number\$" $value]} {
            error "ngspice printed $name as '$value', which is no number"
        }
        lappend result [expr {double($value)}]
    }
    return $result
}

# The one value that ngspice printed under a name
proc bench_reading::figure {output name} {
    set values [all_figures $output $name]
    if {[llength $values] == 0} {
        error "ngspice printed no $name"
    }
    if {[llength $values] != 1} {
        error "ngspice printed $name [llength $values] times"
    }
    return [lindex $values 0]
}

# 1 if a measured figure lies within a tolerance in % of the expected
# one, else 0. A value that is no number is an error, never a pass.
proc bench_reading::within {measured expected tolerance_pct what} {
    variable number
    foreach {side value} [list measured $measured expected $expected] {
        if {![regexp "^$number\$" $value]} {
            error "the $side $what '$value' is no number"
        }
    }
    if {$expected <= 0} {
        error "the expected $what $expected is not positive"
    }
    return [expr {abs($measured - $expected) * 100 <= $tolerance_pct * $expected}]
}

# One run folder of a bench on a cell: its corner and temperature from the
# deck's first line, its log, which must have run at that temperature
# alone, and whether the cell was the extracted or the schematic netlist
proc bench_reading::run_point {folder cell} {
    set run [read_text [file join $folder run.sp]]
    if {![regexp -line {^\* run at (\w+), [0-9.]+ V, (-?[0-9.]+) C} $run - process temperature]} {
        error "no corner line in [file join $folder run.sp]"
    }
    set log [read_text [file join $folder run.log]]
    set analyses [lsort -unique -real [lmap {- value} \
        [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $log] {set value}]]
    if {[llength $analyses] != 1 || abs([lindex $analyses 0] - $temperature) > 0.01} {
        error "$folder: ngspice ran at '$analyses' C, not at $temperature C"
    }
    set cells [read_text [file join $folder cells.spice]]
    if {[regexp -line "^\\* $cell, extracted by Magic\$" $cells]} {
        set netlist extracted
    } elseif {[regexp -line "^\\* $cell\$" $cells]} {
        set netlist schematic
    } else {
        error "$folder: cells.spice does not say which netlist of $cell it holds"
    }
    return [list $process $temperature $log $netlist]
}

# The figures of the run folders of one bench over the corners and
# temperatures, keyed by {corner temperature}, from a command that reads
# one folder. Each point must be there once and no other.
proc bench_reading::points {folders corners temperatures out reader} {
    set points {}
    foreach folder $folders {
        set figures [{*}$reader $folder]
        set key [list [dict get $figures process] [format %g [dict get $figures temperature]]]
        if {[dict exists $points $key]} {
            error "two runs at $key in $out"
        }
        dict set points $key $figures
    }
    foreach corner $corners {
        foreach temperature $temperatures {
            if {![dict exists $points [list $corner $temperature]]} {
                error "no run at $corner and $temperature C in $out"
            }
        }
    }
    if {[dict size $points] != [llength $corners] * [llength $temperatures]} {
        error "[dict size $points] runs in $out, not [expr {[llength $corners] * [llength $temperatures]}]"
    }
    return $points
}
