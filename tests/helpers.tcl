# Shared procedures of the tauvane unit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require tauvane
source [file join $root benches bench_reading.tcl]

set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-tests-[pid]]
set scratch_count 0

# A fresh build folder, not yet made, that the generators then write into
proc scratch {} {
    global env scratch_root scratch_count
    set build [file join $scratch_root [incr scratch_count] build]
    file mkdir [file dirname $build]
    set env(TAUVANE_BUILD) $build
    return $build
}

proc written {build} {
    set found {}
    if {![file isdirectory $build]} {
        return $found
    }
    foreach folder [glob -nocomplain -type d -directory $build *] {
        foreach path [glob -nocomplain -type f -directory $folder *] {
            lappend found [file tail $folder]/[file tail $path]
        }
    }
    foreach path [glob -nocomplain -type f -directory $build *] {
        lappend found [file tail $path]
    }
    return [lsort $found]
}

proc stages {build} {
    return [glob -nocomplain -directory [file dirname $build] .tauvane-stage-*]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Device lines of a netlist: name, the four nets, w and ng
proc devices {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {![string match X* $line]} {
            continue
        }
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        set fields [lrange $words 1 4]
        foreach word $words {
            if {[regexp {^(w|ng)=} $word]} {
                lappend fields $word
            }
        }
        lappend result [lindex $words 0] $fields
    }
    if {$result eq ""} {
        error "no device lines in $path"
    }
    return $result
}

# Instances of a .mag file as {instance x cell}, sorted along x, in um
proc row {path} {
    set text [read_text $path]
    if {![regexp -line {^magscale (\d+) (\d+)$} $text - numerator denominator]} {
        error "no magscale line in $path"
    }
    set scale [expr {0.01 * $numerator / $denominator}]
    set result {}
    set use {}
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) +(\S+)} $line - cell instance]} {
            set use [list $instance $cell]
        } elseif {$use ne "" && [regexp {^transform \S+ \S+ (-?\d+) } $line - x]} {
            lassign $use instance cell
            lappend result [list $instance [expr {$x * $scale}] $cell]
            set use {}
        }
    }
    if {$result eq ""} {
        error "no instances in $path"
    }
    return [lsort -real -index 1 $result]
}

proc units {row} {
    return [lmap entry $row {string index [lindex $entry 0] 0}]
}

# The string parameters of a kit device cell, as a dict
proc cell_parameters {build cell} {
    set text [read_text [file join $build mag $cell.mag]]
    if {![regexp -line {^string parameters (.*)$} $text - parameters]} {
        error "no string parameters in $cell.mag"
    }
    return $parameters
}

proc dummy_fingers {build row} {
    set result {}
    foreach entry $row {
        lassign $entry instance x cell
        if {[string index $instance 0] eq "D"} {
            lappend result [dict get [cell_parameters $build $cell] nf]
        }
    }
    return $result
}

# Finger width and finger count of devices A and B in the layout, as the
# w of their units and the sum of the units' nf
proc layout_sizes {build row} {
    set result {}
    foreach device {A B} {
        set widths {}
        set fingers 0
        foreach entry $row {
            lassign $entry instance x cell
            if {[string index $instance 0] ne $device} {
                continue
            }
            set parameters [cell_parameters $build $cell]
            lappend widths [dict get $parameters w]
            incr fingers [dict get $parameters nf]
        }
        lappend result $device [list w [lsort -unique $widths] fingers $fingers]
    }
    return $result
}

# Finger width and finger count of M1 and M2 in the netlist, from their
# total width w and their ng
proc netlist_sizes {path} {
    set result {}
    foreach {name fields} [devices $path] {
        if {$name ni {XM1 XM2}} {
            continue
        }
        if {![regexp {\yw=(\S+)u\y} $fields - total] || ![regexp {\yng=(\S+)} $fields - fingers]} {
            error "no w and ng of $name in $path"
        }
        lappend result [string range $name 1 end] [finger_size $total $fingers]
    }
    return $result
}

# The same from the device attributes in the schematic
proc schematic_sizes {path} {
    set text [read_text $path]
    set result {}
    foreach device {M1 M2} {
        if {![regexp [format {\{name=%s\n([^\}]*)\}} $device] $text - attributes]
                || ![regexp -line {^w=(\S+)u$} $attributes - total]
                || ![regexp -line {^ng=(\S+)$} $attributes - fingers]} {
            error "no w and ng of $device in $path"
        }
        lappend result $device [finger_size $total $fingers]
    }
    return $result
}

proc finger_size {total fingers} {
    return [list w [format %g [expr {double($total) / $fingers}]] fingers $fingers]
}

# The Python that runs the layout and netlist checks
proc python {} {
    return [bench_reading::python]
}
