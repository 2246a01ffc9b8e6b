# Schematic views: the xschem symbol and schematic of a cell, and the SPICE
# netlist that xschem makes from that schematic.

namespace eval tauvane::xschem {
    # Kit symbol of each model, the symbol's names for pins that the cell
    # names otherwise, such as {PLUS c0 MINUS c1} for cap_cmim, the
    # attribute that holds the model name, and the instance's own netlist
    # format where the model is our subcircuit. The kit's inductor3 and
    # cap_cmim symbols write m=, which ngspice can drop on a subcircuit, so
    # ours leave it out. Ours of inductor3 adds each half's resistance.
    variable symbols {
        sg13_lv_nmos {sg13g2_pr/sg13_lv_nmos.sym {} model {}}
        sg13_lv_pmos {sg13g2_pr/sg13_lv_pmos.sym {} model {}}
        sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {} model {}}
        inductor3    {sg13g2_pr/inductor3.sym {} device
            {@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r ra=@ra rb=@rb va=@va vb=@vb ta=@ta tb=@tb}}
        cap_cmim     {sg13g2_pr/cap_cmim.sym {PLUS c0 MINUS c1} model
            {@spiceprefix@name @pinlist @model w=@w l=@l}}
        rppd         {sg13g2_pr/rppd.sym {} model
            {@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b m=1}}
    }
    variable header "v {xschem version=3.4.7 file_version=1.2}\nG {}"
}

proc tauvane::xschem::write {cell stage} {
    set name [dict get $cell name]
    write_symbol $cell [file join $stage xschem $name.sym]
    set devices [write_schematic $cell [file join $stage xschem $name.sch]]
    write_netlist $name [file join $stage xschem] [file join $stage spice] $devices
}

# The pins of a symbol, as a dict: pin name -> {x y} of its centre. A
# relative path is the kit's.
proc tauvane::xschem::read_pins {symbol} {
    set path [file join [tauvane::kit_dir] libs.tech xschem $symbol]
    if {[catch {open $path} channel]} {
        error "tauvane: cannot read xschem symbol $path: $channel"
    }
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach {- x1 y1 x2 y2 attributes} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        if {[regexp {(?:^|\s)name=(\S+)} $attributes - pin]} {
            dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} {
        error "tauvane: no pins found in xschem symbol $path"
    }
    return $pins
}

# A box with the in and inout ports on the left and the out ports on the
# right; the pins are written in port order, which is the symbol's pin order.
proc tauvane::xschem::write_symbol {cell path} {
    variable header
    set ports [dict get $cell ports]
    set rows [expr {max(1, [llength $ports])}]
    set half [expr {$rows * 10 + 10}]
    set lines [list $header "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "B 4 -60 -$half 60 $half {}" \
        "T {@symname} 0 [expr {$half + 5}] 0 0 0.3 0.3 {hcenter=true}" \
        "T {@name} 0 [expr {-$half - 25}] 0 0 0.3 0.3 {hcenter=true}"]
    set left [expr {-$half + 20}]
    set right $left
    foreach port $ports {
        lassign $port pin dir
        if {$dir eq "out"} {
            set y $right; incr right 20
            lappend lines "L 4 60 $y 80 $y {}" \
                "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$pin dir=$dir}" \
                "T {$pin} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        } else {
            set y $left; incr left 20
            lappend lines "L 4 -80 $y -60 $y {}" \
                "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$pin dir=$dir}" \
                "T {$pin} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        }
    }
    write_file $path [join $lines \n]
}

# The kit symbols on a grid of up to eight in a row, a net label on every
# device pin, and a port pin for every port. A device with row_start begins
# a new row. Returns the start of each device's netlist line, its
# name and its nets in the symbol's pin order, for write_netlist to check.
proc tauvane::xschem::write_schematic {cell path} {
    variable symbols
    variable header
    set lines [list $header "K {}" "V {}" "S {}" "E {}"]
    set label 0
    set y 0
    foreach port [dict get $cell ports] {
        lassign $port pin dir
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        lappend lines "C {$symbol} -200 $y 0 0 {name=p[incr label] lab=$pin}"
        incr y 40
    }
    set devices {}
    set column 0
    set top 0
    set tallest 0
    foreach device [dict get $cell devices] {
        if {($column > 0 && [dict exists $device row_start]) || $column == 8} {
            set column 0
            set top [expr {$top + $tallest + 120}]
            set tallest 0
        }
        set x [expr {$column * 300}]
        if {[dict exists $device cell]} {

            # One of our cells, from the symbol that its generator wrote
            set model [dict get $device cell]
            set symbol $model.sym
            set rename {}
            set pins [read_pins [file join [tauvane::build_dir] xschem $symbol]]
            set y [place_row $pins $top tallest]
            lappend lines "C {$symbol} $x $y 0 0 {name=[dict get $device name]}"
            set expected [dict get $device name]
        } else {
            set model [dict get $device model]
            if {![dict exists $symbols $model]} {
                error "tauvane: no xschem symbol for model $model (known: [join [dict keys $symbols] {, }])"
            }
            lassign [dict get $symbols $model] symbol rename model_key format
            set pins [read_pins $symbol]
            set y [place_row $pins $top tallest]
            set attributes "name=[dict get $device name]\n$model_key=$model"
            if {[dict exists $device parameters]} {
                dict for {key value} [dict get $device parameters] {
                    append attributes "\n$key=$value"
                }
            } else {
                foreach key {w l} {
                    append attributes "\n$key=[format %.10g [dict get $device $key]]u"
                }
                if {[dict exists $device ng]} {
                    append attributes "\nng=[dict get $device ng]"
                }
            }
            if {$format eq ""} {
                append attributes "\nm=1"
            } else {
                append attributes "\nformat=\"$format\""
            }
            append attributes "\nspiceprefix=X"
            lappend lines "C {$symbol} $x $y 0 0 {$attributes\n}"
            set expected X[dict get $device name]
        }
        set nets [dict create]
        dict for {pin net} [dict get $device pins] {
            if {[dict exists $rename $pin]} {
                set pin [dict get $rename $pin]
            }
            dict set nets $pin $net
        }
        dict for {pin at} $pins {
            if {![dict exists $nets $pin]} {
                error "tauvane: device [dict get $device name] leaves pin $pin of $symbol unconnected"
            }
            set net [dict get $nets $pin]
            dict unset nets $pin
            append expected " $net"
            lassign $at px py
            # labels on the right-hand pins are mirrored to read outwards
            set flip [expr {$px > 0 ? 1 : 0}]
            lappend lines "C {lab_pin.sym} [format %g [expr {$x + $px}]] [format %g [expr {$y + $py}]] 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
        }
        if {[dict size $nets] > 0} {
            error "tauvane: symbol $symbol has no pin [join [dict keys $nets] {, }] (pins: [join [dict keys $pins] {, }])"
        }
        lappend devices $expected
        incr column
    }
    write_file $path [join $lines \n]
    return $devices
}

# Netlist NAME.sch as a subcircuit in a scratch folder beside it, check that
# it holds the .subckt line and every device line, and keep only NAME.spice
# without the comment that names this machine's path to the schematic.
# The y of a symbol in the row that starts at top, whose tallest symbol so
# far is kept in the caller's variable; rows are as tall as their symbols
proc tauvane::xschem::place_row {pins top tallest_name} {
    upvar 1 $tallest_name tallest
    set ys [lmap at [dict values $pins] {lindex $at 1}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set tallest [expr {max($tallest, $high - $low)}]
    return [format %g [expr {$top - $low}]]
}

proc tauvane::xschem::write_netlist {name folder spice_folder devices} {
    global env
    set kit [tauvane::kit_dir]
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        error "tauvane: HOME is not set; xschem needs it"
    }
    # xschem exits 1 without a netlist when it cannot use ~/.xschem
    file mkdir [file join $env(HOME) .xschem]
    set run [file join $folder .netlist]
    file delete -force $run
    file mkdir $run
    set failed [catch {
        exec env PDK=[file tail $kit] XSCHEM_USER_LIBRARY_PATH=[file join [tauvane::build_dir] xschem] \
            xschem -n -s -q -x \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            --rcfile [file join $kit libs.tech xschem xschemrc] \
            -o $run [file join $folder $name.sch] 2>@1
    } output]
    set netlist [file join $run $name.spice]
    set found [file exists $netlist]
    if {!$failed && $found} {
        set channel [open $netlist]
        set text [read $channel]
        close $channel
    }
    file delete -force $run
    if {$failed} {
        error "tauvane: xschem failed to netlist $name.sch: $output"
    }
    if {!$found} {
        error "tauvane: xschem wrote no netlist for $name.sch: $output"
    }
    if {![regexp -line "^\\.subckt ${name}(\\s|\$)" $text]} {
        error "tauvane: the xschem netlist of $name.sch has no .subckt $name line"
    }
    foreach device $devices {
        if {[string first "\n$device " "\n$text"] < 0} {
            error "tauvane: the xschem netlist of $name.sch has no line '$device ...'"
        }
    }
    # xschem adds the subcircuits of our cells below, which are their own
    # netlists' to give
    set lines {}
    set inside 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase "^\\.subckt ${name}(\\s|\$)" $line]} {
            set inside 1
        }
        if {$inside && ![string match {\*\* sch_path:*} $line]} {
            lappend lines $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
    }
    write_file [file join $spice_folder $name.spice] [join $lines \n]
}

proc tauvane::xschem::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}
