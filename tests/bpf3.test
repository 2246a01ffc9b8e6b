# Tests of tauvane::bpf3

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Option errors, each naming its option and writing nothing

set errors {
    zero-f0        {-f0 0}         {*option -f0 must be a positive frequency in Hz, not '0'*}
    high-f0        {-f0 10e9}      {*the sizing cannot reach -f0 10e9 and -bw 0.05:*}
    zero-bw        {-bw 0}         {*option -bw must be a positive fractional bandwidth, not '0'*}
    wide-bw        {-bw 0.5}       {*option -bw must lie from 0.005 to 0.2*}
    hex-f0         {-f0 0x10}      {*option -f0 must be a plain decimal number, not '0x10'*}
    trailing-f0    {-f0 1.55e9x}   {*option -f0 must be a plain decimal number, not '1.55e9x'*}
    word-bw        {-bw five}      {*option -bw must be a plain decimal number, not 'five'*}
    unknown-option {-q 3}          {*unknown option -q*}
    lone-option    {-f0}           {*options come in pairs*}
}

foreach {name options pattern} $errors {
    test bpf3-error-$name "bpf3 refuses $options and writes nothing" -body {
        set build [scratch]
        set failed [catch {tauvane::bpf3 filt {*}$options} message]
        list $failed [string match "tauvane::bpf3: $pattern" $message] [written $build] [stages $build]
    } -result {1 1 {} {}}
}

test bpf3-error-name {a cell named like a kit device is refused} -body {
    set build [scratch]
    set failed [catch {tauvane::bpf3 rppd_filter} message]
    list $failed [string match {*reserved for the kit device rppd*} $message] [written $build]
} -result {1 1 {}}

# The filter as make views writes it

set built [file join $root build]
set netlist [file join $built spice filt.spice]

proc instance_lines {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        lappend result $line
    }
    return $result
}

test bpf3-views {the call writes the symbol, the schematic and the netlist} -body {
    lmap view [list xschem/filt.sym xschem/filt.sch spice/filt.spice] {file exists [file join $built $view]}
} -result {1 1 1}

test bpf3-ports {the netlist has the ports of the plan in the symbol's order} -body {
    regexp -line -inline {^\.subckt filt .*$} [read_text $netlist]
} -result {{.subckt filt rfin rfout q0 q1 q2 q3 q4 f0 f1 f2 f3 vdd vss}}

test bpf3-cells {three of each of our cells, one resonator each} -body {
    set counts {}
    foreach cell {lres xcp qdac ftrim} {
        lappend counts $cell [llength [lsearch -all -regexp [instance_lines $netlist] "^x\\S+ .* $cell\$"]]
    }
    set counts
} -result {lres 3 xcp 3 qdac 3 ftrim 3}

test bpf3-no-ideal {every line is a subcircuit: our cells and the kit's devices, no ideal element} -body {
    lsearch -all -inline -not -regexp [instance_lines $netlist] {^[xX]}
} -result {}

test bpf3-no-multiplier {no instance of our own cells carries m=} -body {
    lsearch -all -inline -regexp [instance_lines $netlist] {^x\S+ .*\mm=}
} -result {}

test bpf3-resonator {resonator 2 has its spiral, pair, mirror and bank on x2 and y2} -body {
    lsearch -all -inline -regexp [instance_lines $netlist] {^x\S+2 }
} -result {{xl2 x2 y2 vdd lres} {xp2 x2 y2 tail2 vss xcp} {xq2 iref2 q0 q1 q2 q3 q4 tail2 vdd vss qdac} {xb2 x2 y2 f0 f1 f2 f3 vss ftrim}}

# The sizing, once for the tests below
set sizing [tauvane::size::run tauvane::bpf3 {-f0 1.55e9 -bw 0.05}]

# The capacitance at tt of the MIMs named NAME or NAME_k, from their sides
proc mim_capacitance {lines name} {
    set total 0.0
    foreach line [lsearch -all -inline -regexp $lines "^$name\(_\\d+\)? "] {
        regexp {w=([0-9.]+)u l=([0-9.]+)u} $line - w l
        set total [expr {$total + [dict get $tauvane::size::mim area] * $w * $l + [dict get $tauvane::size::mim edge] * 2 * ($w + $l)}]
    }
    return $total
}

test bpf3-inverters {C01, C12, the balancing and the fixed MIMs hold the sizing's values within 0.2 %} -body {
    set lines [instance_lines $netlist]
    set coupling [dict get $sizing coupling]
    set wanted [list XCI1 [dict get $coupling C01] XCC1 [dict get $coupling C12] \
        XCB1 [lindex [dict get $sizing positions end] 1] XCB2 [lindex [dict get $sizing positions middle] 1] \
        XCF1 [dict get $sizing layout fixed end] XCF2 [dict get $sizing layout fixed middle]]
    set result {}
    foreach {name value} $wanted {
        lappend result $name [expr {abs([mim_capacitance $lines $name] / $value - 1) < 0.002}]
    }
    set result
} -result {XCI1 1 XCC1 1 XCB1 1 XCB2 1 XCF1 1 XCF2 1}

test bpf3-mim-sides {no MIM has a side above the 30 um that Magic's generator draws} -body {
    set sides {}
    foreach line [lsearch -all -inline -glob [instance_lines $netlist] {* cap_cmim *}] {
        regexp {w=([0-9.]+)u l=([0-9.]+)u} $line - w l
        lappend sides $w $l
    }
    list [expr {[llength $sides] > 0}] [expr {[tcl::mathfunc::max {*}$sides] <= 30}]
} -result {1 1}

test bpf3-mim-split {a MIM too large for one square is split into equal squares of the same total} -body {
    set devices [tauvane::bpf3::mim CX a b 3e-12]
    set total 0.0
    foreach device $devices {
        set side [dict get $device w]
        set total [expr {$total + 1.5e-15 * $side * $side + 40e-18 * 4 * $side}]
    }
    list [lmap device $devices {dict get $device name}] [expr {abs($total / 3e-12 - 1) < 0.002}] \
        [lsort -unique [lmap device $devices {dict get $device w}]]
} -result {{CX_0 CX_1 CX_2} 1 25.76}

test bpf3-mim-single {a MIM that fits one square keeps its name} -body {
    lmap device [tauvane::bpf3::mim CX a b 1e-12] {dict get $device name}
} -result CX

test bpf3-inverter-nets {the inverters run from rfin to x1, x1 to x2, x2 to x3 and rfout to x3, top plates first} -body {
    lmap name {XCI1 XCC1 XCC2 XCI2} {lrange [lsearch -inline -glob [instance_lines $netlist] "$name *"] 0 2}
} -result {{XCI1 rfin x1} {XCC1 x1 x2} {XCC2 x2 x3} {XCI2 rfout x3}}

test bpf3-decoupling {each tap has the sizing's MOS capacitor and MIMs from vdd to vss} -body {
    set lines [instance_lines $netlist]
    set decoupling [dict get $sizing decoupling]
    set mos [dict get $decoupling mos]
    set result {}
    foreach index {1 2 3} {
        set line [lsearch -inline -glob $lines "XMD$index *"]
        lappend result [expr {[lrange $line 1 5] eq {vss vdd vss vss sg13_lv_nmos}
            && [string match "*w=[dict get $mos w]u l=[dict get $mos l]u ng=[dict get $mos ng] *" $line]}] \
            [llength [lsearch -all -glob $lines "XCD${index}_* vdd vss cap_cmim *"]]
    }
    set result
} -result [lrepeat 3 1 [dict get $sizing decoupling mim count]]

test bpf3-reference-loop {the constant-gm loop: one wide device and rppd, and a PMOS output into each diode} -body {
    set lines [instance_lines $netlist]
    list [lsearch -inline -glob $lines {XR *}] \
        [lmap index {1 2 3} {lrange [lsearch -inline -glob $lines "XMP$index *"] 0 4}]
} -result [list "XR wide vss vss rppd w=1u l=[dict get $sizing references loop length]u b=0 m=1" \
    {{XMP1 iref1 pbias vdd vdd} {XMP2 iref2 pbias vdd vdd} {XMP3 iref3 pbias vdd vdd}}]

test bpf3-reference-plain {a plain reference is an rppd from vdd into each diode} -body {
    set devices [tauvane::bpf3::reference_devices [dict merge $sizing {reference plain}]]
    lmap device $devices {list [dict get $device name] [dict get $device model] [dict values [dict get $device pins]]}
} -result {{R1 rppd {vdd iref1}} {R2 rppd {vdd iref2}} {R3 rppd {vdd iref3}}}

test bpf3-reference-unknown {an unknown reference kind is an error} -body {
    catch {tauvane::bpf3::reference_devices [dict merge $sizing {reference nokit}]} message
    set message
} -result {tauvane::bpf3: the sizing chose an unknown reference 'nokit'}

# Cells against the sizing

proc cell_copy {edit} {
    global built
    set build [scratch]
    file mkdir [file join $build spice]
    foreach cell {xcp qdac ftrim lres} {
        set text [read_text [file join $built spice $cell.spice]]
        set channel [open [file join $build spice $cell.spice] w]
        puts -nonewline $channel [{*}$edit $cell $text]
        close $channel
    }
    return $build
}

proc unchanged {cell text} {
    return $text
}

proc unit_widened {cell text} {
    if {$cell eq "qdac"} {
        regsub -line {^(XM0 .* w=)6\.32u} $text {\16.4u} text
    }
    return $text
}

proc base_cut {cell text} {
    if {$cell eq "qdac"} {
        regsub -line {^(XMB .* ng=)23 } $text {\122 } text
    }
    return $text
}

proc turns_cut {cell text} {
    if {$cell eq "lres"} {
        regsub -line {nr_r=4} $text {nr_r=2} text
    }
    return $text
}

test bpf3-cells-match {the drawn cells match the sizing} -body {
    cell_copy unchanged
    tauvane::bpf3::check_cells tauvane::bpf3 $sizing
} -result {}

test bpf3-cells-unit {a mirror unit drawn wider than the sizing's is refused} -body {
    cell_copy unit_widened
    catch {tauvane::bpf3::check_cells tauvane::bpf3 $sizing} message
    set message
} -result {tauvane::bpf3: cell qdac has w=6.4 on XM0, but the sizing needs 6.32; draw it again to the sizing}

test bpf3-cells-base {a base of 22 units is refused} -body {
    cell_copy base_cut
    catch {tauvane::bpf3::check_cells tauvane::bpf3 $sizing} message
    set message
} -result {tauvane::bpf3: cell qdac has ng=22 on XMB, but the sizing needs 23; draw it again to the sizing}

test bpf3-cells-turns {a spiral of two turns is refused} -body {
    cell_copy turns_cut
    catch {tauvane::bpf3::check_cells tauvane::bpf3 $sizing} message
    set message
} -result {tauvane::bpf3: cell lres has nr_r=2 on XL1, but the sizing needs 4; draw it again to the sizing}

test bpf3-cells-missing {a cell not yet drawn is refused} -body {
    scratch
    catch {tauvane::bpf3::check_cells tauvane::bpf3 $sizing} message
    string match {tauvane::bpf3: cell xcp is not built (*); draw the primitives first} $message
} -result 1

cleanupTests
