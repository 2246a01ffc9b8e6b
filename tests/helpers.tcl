# Shared procedures of the tauvane unit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require tauvane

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

proc centroid {row device} {
    set sum 0.0
    set count 0
    foreach entry $row {
        if {[string index [lindex $entry 0] 0] eq $device} {
            set sum [expr {$sum + [lindex $entry 1]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no unit of device $device in the row"
    }
    return [expr {$sum / $count}]
}

proc dummy_fingers {build row} {
    set result {}
    foreach entry $row {
        lassign $entry instance x cell
        if {[string index $instance 0] ne "D"} {
            continue
        }
        set text [read_text [file join $build mag $cell.mag]]
        if {![regexp -line {^string parameters .*\ynf (\d+)} $text - fingers]} {
            error "no nf parameter in $cell.mag"
        }
        lappend result $fingers
    }
    return $result
}

# Ports of a cell in the symbol, schematic, netlist, .mag and GDS, the last
# two sorted because a layout has no port order
proc ports {build name} {
    set symbol [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=} [read_text [file join $build xschem $name.sym]]]
    set symbol [lmap {- port} $symbol {set port}]

    set schematic {}
    foreach {- port} [regexp -all -inline -line {^C \{(?:i|o|io)pin\.sym\} .*\ylab=(\S+)\}} \
            [read_text [file join $build xschem $name.sch]]] {
        lappend schematic $port
    }

    if {![regexp -line "^\\.subckt $name (.*)$" [read_text [file join $build spice $name.spice]] - netlist]} {
        error "no .subckt $name line"
    }

    set layout {}
    foreach {- port} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport \d+} \
            [read_text [file join $build mag $name.mag]]] {
        lappend layout $port
    }

    return [list $symbol $schematic [string trim $netlist] [lsort $layout] [gds_labels $build $name]]
}

proc gds_labels {build name} {
    global env root
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; the GDS labels need its klayout module"
    }
    set labels [exec $env(PYTHON_EXE) [file join $root tests gds_labels.py] \
        [file join $build gds $name.gds] $name]
    return [lsort -unique $labels]
}
