#!/usr/bin/env tclsh
# Writes the tables of the centre tap's decoupling devices from ngspice runs
# of the kit's models: an sg13_lv_nmos MOS capacitor and two cap_cmim
# squares, at each corner and temperature. It uses the runner of
# tables/generate.tcl, and its decks and logs stay in build/tables.

source [file join [file dirname [file normalize [info script]]] generate.tcl]

namespace eval decoupling {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch build/tables/decoupling

    # Our corners and the kit's sections, as signoff maps them
    variable corners {
        tt {mos mos_tt cap cap_typ}
        ss {mos mos_ss cap cap_wcs}
        ff {mos mos_ff cap cap_bcs}
    }
    variable temperatures {-40 27 80}

    # The MOS capacitor: fingers of this width and length in um, its gate
    # on the tap at the supply and the rest on vss. The channel conductance
    # is read at the operating point, where vds = 0.
    variable mos {finger_w 10 l 1 ng 100 gate 1.2}

    # Two square sides of cap_cmim in um, which separate the area and edge
    # capacitance; 30 um is the largest that Magic's cap_cmim generator draws
    variable sides {10 30}

    # Frequency of the AC run
    variable frequency 1.55e9
}

proc decoupling::lib {library section} {
    return ".lib [file join [generate::models] models $library] $section"
}

proc decoupling::header {corner temperature title} {
    variable corners
    set lines [list "$title at $corner and $temperature C" \
        [lib cornerMOSlv.lib [dict get $corners $corner mos]] \
        [lib cornerCAP.lib [dict get $corners $corner cap]] \
        ".temp $temperature"]
    return [join $lines \n]
}

proc decoupling::device_line {} {
    variable mos
    dict with mos {}
    return "XM1 0 g 0 0 sg13_lv_nmos w=[expr {$finger_w * $ng}]u l=${l}u ng=$ng"
}

# Operating point: the gate current and the channel conductance
proc decoupling::op_deck {corner temperature} {
    variable mos
    set deck [header $corner $temperature "MOS capacitor operating point"]\n
    append deck "V1 g 0 [dict get $mos gate]\n"
    append deck [device_line]\n
    append deck ".control\nset num_threads=1\noption numdgt=9\nop\n"
    append deck "print i(v1)\nprint @n.xm1.nsg13_lv_nmos\[gds\]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# AC at one frequency: each device's series capacitance and resistance
proc decoupling::ac_deck {corner temperature} {
    variable mos
    variable sides
    variable frequency
    set deck [header $corner $temperature "Decoupling devices at [format %g $frequency] Hz"]\n
    append deck "V1 g 0 dc [dict get $mos gate] ac 1\n"
    append deck [device_line]\n
    set index 1
    foreach side $sides {
        incr index
        append deck "V$index m$index 0 dc 0 ac 1\n"
        append deck "XC$index m$index 0 cap_cmim w=${side}u l=${side}u\n"
    }
    append deck ".control\nset num_threads=1\noption numdgt=9\n"
    append deck "ac lin 1 $frequency $frequency\n"
    for {set k 1} {$k <= $index} {incr k} {
        append deck "let z$k = -1 / i(v$k)\n"
        append deck "let c$k = -1 / (2 * pi * real(frequency) * imag(z$k))\n"
        append deck "let r$k = real(z$k)\n"
        append deck "print c$k r$k\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc decoupling::positive {value what} {
    generate::finite $value $what
    if {!($value > 0)} {
        error "$what is $value, not positive"
    }
    return $value
}

# Rows of one corner and temperature
proc decoupling::run {corner temperature} {
    variable mos
    variable sides
    variable scratch
    set saved $generate::scratch
    set generate::scratch $scratch
    set failed [catch {
        lassign [generate::simulate op_${corner}_$temperature [op_deck $corner $temperature] $temperature] - op
        lassign [generate::simulate ac_${corner}_$temperature [ac_deck $corner $temperature] $temperature] - ac
    } message options]
    set generate::scratch $saved
    if {$failed} {
        return -options $options $message
    }

    set where "at $corner and $temperature C"
    set leakage [positive [expr {-[generate::printed $op i(v1)]}] "the MOS capacitor's gate current $where"]
    set channel [positive [generate::printed $op @n.xm1.nsg13_lv_nmos\[gds\]] "the MOS capacitor's channel conductance $where"]
    set capacitance [positive [generate::printed $ac c1] "the MOS capacitor's capacitance $where"]
    set resistance [positive [generate::printed $ac r1] "the MOS capacitor's resistance $where"]
    set mos_row [list $corner $temperature [dict get $mos l] [dict get $mos finger_w] [dict get $mos ng] \
        {*}[lmap value [list $capacitance $resistance $leakage $channel] {format %.6g $value}]]

    set mim_rows {}
    set index 1
    foreach side $sides {
        incr index
        set capacitance [positive [generate::printed $ac c$index] "cap_cmim of $side um $where"]
        set resistance [positive [generate::printed $ac r$index] "the resistance of cap_cmim of $side um $where"]
        lappend mim_rows [list $corner $temperature $side [format %.6g $capacitance] [format %.6g $resistance]]
    }
    return [list $mos_row $mim_rows]
}

proc decoupling::main {} {
    variable root
    variable scratch
    variable corners
    variable temperatures
    variable mos
    variable sides
    variable frequency
    file delete -force [file join $root $scratch]
    set started [clock milliseconds]

    set mos_rows {}
    set mim_rows {}
    foreach corner [dict keys $corners] {
        foreach temperature $temperatures {
            puts "decoupling: $corner at $temperature C"
            lassign [run $corner $temperature] row rows
            lappend mos_rows $row
            lappend mim_rows {*}$rows
        }
    }

    set mos_sections [lmap {corner sections} $corners {string cat "[dict get $sections mos] ($corner)"}]
    set cap_sections [lmap {corner sections} $corners {string cat "[dict get $sections cap] ($corner)"}]
    dict with mos {}
    set generated "Generated by tables/decoupling.tcl (make decoupling-table) from the kit's ngspice models. Do not edit."
    set header [list $generated \
        "Models: the sections [join $mos_sections {, }] of cornerMOSlv.lib, with sg13g2_moslv_mod.lib and psp103.osdi." \
        "sg13_lv_nmos as a MOS capacitor: w = [expr {$finger_w * $ng}] um, l = $l um, ng = $ng, gate at $gate V, drain, source and bulk at 0." \
        "c_f and r_ohm are the series capacitance and resistance of the device from an AC run at [format %g $frequency] Hz." \
        "ig_a is the gate current and gch_s the drain-source conductance at the operating point, where vds = 0." \
        "The kit's model is quasi-static at rfmode = 0, so r_ohm holds the source and drain resistance only."]
    generate::write_table decoupling_mos.tsv $header {corner temp l finger_w ng c_f r_ohm ig_a gch_s} $mos_rows

    set header [list $generated \
        "Models: the sections [join $cap_sections {, }] of cornerCAP.lib, with capacitors_mod.lib." \
        "cap_cmim squares of side um, each from an AC run at [format %g $frequency] Hz: series capacitance c_f and resistance r_ohm."]
    generate::write_table decoupling_mim.tsv $header {corner temp side c_f r_ohm} $mim_rows

    puts [format "decoupling: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Only as a script, so that the tests can source the procedures
if {[info script] ne $argv0} {
    return
}

if {[catch {decoupling::main} message]} {
    puts stderr "decoupling: $message"
    exit 1
}
