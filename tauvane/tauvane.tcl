# tauvane draws analog primitives on IHP SG13G2. Each generator checks its
# options, describes its cell as a netlist, and hands that description and
# its layout procedure to the shared writers, which stage every view in a
# scratch folder and move them into the build folder only when all succeed.

package require Tcl 8.6
package provide tauvane 0.1

namespace eval tauvane {
    variable home [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2
    namespace export pair mirror capbank spiral bpf3

    # Devices that the kit's Magic generators draw. Magic names each cell it
    # generates after its device, as in sg13_lv_nmos_6QPYAN, and the fixed
    # devices and their parts keep the device name, as in npn13g2_base.
    variable kit_devices {
        sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos
        sg13_lv_rfnmos sg13_lv_rfpmos sg13_hv_rfnmos sg13_hv_rfpmos
        npn13g2 npn13g2l npn13g2v pnpMPA
        cap_cmim cap_rfcmim SVaricap
        dantenna dpantenna schottky_nbl1
        diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv
        nmoscl_2 nmoscl_4 scr1
        rsil rppd rhigh rm1 rm2 rm3 rm4 rm5 rm6 rm7
        inductor2 inductor3 bondpad via
    }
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
# count (an integer of zero or more), list, name, and choice with its list.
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
            set number [decimal $value]
            if {$number eq "" || !(double($number) > 0 && double($number) < Inf)} {
                error "$command: option $option must be a positive number, not '$value'"
            }
            return $number
        }
        posint {
            set number [integer $value]
            if {$number eq "" || $number == 0} {
                error "$command: option $option must be a positive integer, not '$value'"
            }
            return $number
        }
        count {
            set number [integer $value]
            if {$number eq ""} {
                error "$command: option $option must be an integer of 0 or more, not '$value'"
            }
            return $number
        }
        choice {
            set allowed [lindex $kind 1]
            if {$value ni $allowed} {
                error "$command: option $option must be one of [join $allowed {, }], not '$value'"
            }
        }
        list {
            if {[catch {llength $value}]} {
                error "$command: option $option must be a list, not '$value'"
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

# Plain decimal numbers
#
# Tcl reads 010 as octal 8 and takes 0x10, 1e3, Inf and padded text for
# numbers, where SPICE reads 010 as 10. We take digits with at most one
# decimal point, read them as decimal and drop the extra zeros, so that
# every view gets the same text. Anything else gives an empty string.
proc tauvane::integer {text} {
    if {![regexp {^[0-9]+$} $text]} {
        return ""
    }
    set digits [string trimleft $text 0]
    if {$digits eq ""} {
        return 0
    }
    return $digits
}

proc tauvane::decimal {text} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $text - whole fraction] || "$whole$fraction" eq ""} {
        return ""
    }
    set whole [string trimleft $whole 0]
    set fraction [string trimright $fraction 0]
    if {$whole eq ""} {
        set whole 0
    }
    if {$fraction eq ""} {
        return $whole
    }
    return $whole.$fraction
}

# A cell named like a kit device, or like a cell that Magic generates for
# one, would be mixed up with the kit's own cell in the layout.
proc tauvane::check_cell_name {command name} {
    variable kit_devices
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name must be a plain name, not '$name'"
    }
    foreach device $kit_devices {
        if {$name eq $device || [string match ${device}_* $name]} {
            error "$command: cell name '$name' is reserved for the kit device $device, whose cells Magic names $device or ${device}_XXXXXX"
        }
    }
}

# View writing
#
# A cell description is a dict with name, ports (a list of {name direction})
# and devices (a list of dicts with name, model, pins, and either w, l and ng
# or the symbol's own parameters), or with cell in place of model for one
# of our cells. The layout is drawn by Magic, or by the klayout writer for a
# cell on layers that Magic's technology lacks; with no writer the cell has
# its schematic views only.
proc tauvane::emit {cell layout_command {writer magic}} {
    set name [dict get $cell name]
    set build [build_dir]
    set stage [file join [file dirname $build] .tauvane-stage-$name-[pid]]
    set folders {xschem spice magic gds mag klayout}
    file delete -force $stage
    foreach folder $folders {
        file mkdir [file join $stage $folder]
    }

    if {[catch {
        xschem::write $cell $stage
        if {$writer ne ""} {
            ${writer}::write $name $layout_command $stage
        }
    } message options]} {
        file delete -force $stage
        return -options $options $message
    }

    foreach folder $folders {
        foreach path [glob -nocomplain -directory [file join $stage $folder] *] {
            file mkdir [file join $build $folder]
            file rename -force $path [file join $build $folder [file tail $path]]
        }
    }
    file delete -force $stage
    if {$writer eq ""} {
        return [file join $build spice $name.spice]
    }
    return [file join $build gds $name.gds]
}

foreach part {rules tables draw xschem magic klayout pair mirror capbank inductor spiral size bpf3} {
    source [file join $tauvane::home $part.tcl]
}
unset part
