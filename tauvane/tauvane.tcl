# tauvane draws analog primitives on IHP SG13G2. Each generator checks its
# options, describes its cell as a netlist, and hands that description and
# its layout procedure to the shared writers, which stage every view in a
# scratch folder and move them into the build folder only when all succeed.

package require Tcl 8.6
package provide tauvane 0.1

namespace eval tauvane {
    variable home [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2
    namespace export pair
}

# Build folder
proc tauvane::build_dir {} {
    global env
    if {[info exists env(TAUVANE_BUILD)] && $env(TAUVANE_BUILD) ne ""} {
        return [file normalize $env(TAUVANE_BUILD)]
    }
    return [file join [pwd] build]
}

proc tauvane::kit_dir {} {
    global env
    variable kit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "tauvane: PDK_ROOT is not set"
    }
    set dir [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $dir]} {
        error "tauvane: kit $kit not found under $env(PDK_ROOT)"
    }
    return $dir
}

# Option parsing
#
# A spec maps each option to {kind default}. Kinds: flag, posreal, posint,
# count (an integer of zero or more), name, and choice with its list.
proc tauvane::parse_options {command spec argv} {
    set values [dict create]
    dict for {option rule} $spec {
        dict set values [string range $option 1 end] [lindex $rule 1]
    }

    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        if {![dict exists $spec $option]} {
            error "$command: unknown option $option (known: [join [lsort [dict keys $spec]] {, }])"
        }
        set kind [lindex [dict get $spec $option] 0]
        set key [string range $option 1 end]
        if {$kind eq "flag"} {
            dict set values $key 1
            continue
        }
        if {[llength $argv] == 0} {
            error "$command: option $option needs a value"
        }
        set argv [lassign $argv value]
        dict set values $key [check_value $command $option $kind $value]
    }
    return $values
}

proc tauvane::check_value {command option kind value} {
    switch -- [lindex $kind 0] {
        posreal {
            if {![string is double -strict $value] || $value <= 0} {
                error "$command: option $option must be a positive number, not '$value'"
            }
        }
        posint {
            if {![string is integer -strict $value] || $value <= 0} {
                error "$command: option $option must be a positive integer, not '$value'"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                error "$command: option $option must be an integer of 0 or more, not '$value'"
            }
        }
        choice {
            set allowed [lindex $kind 1]
            if {$value ni $allowed} {
                error "$command: option $option must be one of [join $allowed {, }], not '$value'"
            }
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$command: option $option must be a plain name, not '$value'"
            }
        }
        default {
            error "tauvane: unknown option kind $kind"
        }
    }
    return $value
}

proc tauvane::check_cell_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name must be a plain name, not '$name'"
    }
}

# View writing
#
# A cell description is a dict with name, ports (a list of {name direction})
# and devices (a list of dicts with name, model, w, l, ng and pins).
proc tauvane::emit {cell layout_command} {
    set name [dict get $cell name]
    set build [build_dir]
    set stage [file join [file dirname $build] .tauvane-stage-$name-[pid]]
    file delete -force $stage
    foreach folder {xschem spice magic gds mag} {
        file mkdir [file join $stage $folder]
    }

    if {[catch {
        xschem::write $cell $stage
        magic::write $name $layout_command $stage
    } message options]} {
        file delete -force $stage
        return -options $options $message
    }

    foreach folder {xschem spice magic gds mag} {
        file mkdir [file join $build $folder]
        foreach path [glob -nocomplain -directory [file join $stage $folder] *] {
            file rename -force $path [file join $build $folder [file tail $path]]
        }
    }
    file delete -force $stage
    return [file join $build gds $name.gds]
}

foreach part {rules xschem magic pair} {
    source [file join $tauvane::home $part.tcl]
}
unset part
