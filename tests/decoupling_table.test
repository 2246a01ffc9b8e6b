# Tests of the generator of the decoupling tables

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tables decoupling.tcl]

set decoupling::scratch [file join $scratch_root tables]

proc committed {name corner temperature} {
    global root
    set rows {}
    foreach line [split [read_text [file join $root tables $name]] \n] {
        set fields [split $line \t]
        if {[lrange $fields 0 1] eq [list $corner $temperature]} {
            lappend rows $fields
        }
    }
    return $rows
}

test decoupling-decks {the decks hold the MOS capacitor and both MIMs at the corner's sections} -body {
    set op [decoupling::op_deck ss 80]
    set ac [decoupling::ac_deck ss 80]
    list [regexp -line {^XM1 0 g 0 0 sg13_lv_nmos w=1000u l=1u ng=100$} $op] [regexp {mos_ss} $op] \
        [regexp -line {^XC2 m2 0 cap_cmim w=10u l=10u$} $ac] [regexp -line {^XC3 m3 0 cap_cmim w=30u l=30u$} $ac] \
        [regexp {cap_wcs} $ac] [regexp -line {^\.temp 80$} $ac]
} -result {1 1 1 1 1 1}

foreach {name value} {zero 0 negative -1e-12 garbled nan} {
    test decoupling-refuses-$name "a figure that is $name fails" -body {
        catch {decoupling::positive $value "a capacitance"}
    } -result 1
}

# A fresh run at ss and 80 C against the committed rows, to the six digits
# that the tables hold
test decoupling-reproduces {a run at ss and 80 C gives the committed rows} -body {
    lassign [decoupling::run ss 80] mos mim
    list [expr {$mos eq [lindex [committed decoupling_mos.tsv ss 80] 0]}] \
        [expr {$mim eq [committed decoupling_mim.tsv ss 80]}]
} -result {1 1}

file delete -force $scratch_root
cleanupTests
