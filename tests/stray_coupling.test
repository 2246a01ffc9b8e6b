# Tests of the stray-coupling study, studies/stray_coupling/stray_coupling.tcl

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root studies stray_coupling stray_coupling.tcl]

set study [file join $root studies stray_coupling stray_coupling.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-stray-[pid]]
file mkdir $scratch

# The study as a command, as {exit output}
proc study {args} {
    global study
    set failed [catch {exec [info nameofexecutable] $study {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the study did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

# The table rows of the study's output as {case fbw change}
proc table_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\| ([^|]+) \| [^|]+ \| [^|]+ \| \d+\.\d+ \| \d+\.\d+ \| (\d+\.\d+) \| ([-+]\d+\.\d+) \| } $line - name fbw change]} {
            lappend rows [list $name $fbw $change]
        }
    }
    return $rows
}

set sizing [ladder_peer::sizing 1.55e9 0.05 27]

proc k_file {name text} {
    global scratch
    set path [file join $scratch $name.k]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Tank loss

test stray-loss {each resonator's loss resistor gives the sizing's unloaded Q for 3 dB at X} -body {
    set q [stray::q_target $sizing]
    set results [lmap position {end middle} {
        set loss [stray::loss_resistor $sizing $position $q]
        set first [expr {4 * $q / [dict get $sizing $position b_x]}]
        list [expr {abs([dict get $loss q] / $q - 1) < 1e-6}] [expr {abs([dict get $loss resistance] / $first - 1) < 0.01}]
    }]
    list [format %.2f $q] $results
} -result {92.96 {{1 1} {1 1}}}

test stray-loss-peak {the lossy deck without stray coupling loses about 3 dB at its peak} -body {
    set q [stray::q_target $sizing]
    set resistors [lmap position {end middle end} {dict get [stray::loss_resistor $sizing $position $q] resistance}]
    set output [ladder_peer::simulate [file join $scratch peak] peak [stray::ideal_deck $sizing $resistors ""]]
    set figures [stray::figures $output]
    puts [format "lossy deck: peak %.3f dB, fbw %.3f %%" [dict get $figures peak] [dict get $figures fbw]]
    expr {abs([dict get $figures peak] + 3) < 0.1}
} -result 1

# The whole study

set ideal_out [file join $scratch ideal]
lassign [study -out $ideal_out] ideal_status ideal_output
puts $ideal_output
set ideal_rows [table_rows $ideal_output]

proc row_of {rows pattern} {
    foreach row $rows {
        if {[string match $pattern [lindex $row 0]]} {
            return $row
        }
    }
    error "no row $pattern in $rows"
}

test stray-study-cases {the ideal study runs five cases, none first} -body {
    list $ideal_status [llength $ideal_rows] [lindex $ideal_rows 0 0] [lindex $ideal_rows 0 2]
} -result {0 5 {no stray coupling} +0.000}

test stray-study-signs {the two signs at the pitch move fbw the opposite ways} -body {
    set plus [lindex [row_of $ideal_rows "*pitch, M < 0"] 2]
    set minus [lindex [row_of $ideal_rows "*pitch, M > 0"] 2]
    list [expr {$plus > 0}] [expr {$minus < 0}]
} -result {1 1}

test stray-study-review {the design review's 1.73 % gives its 9.4 % and 3.7 % within 0.1 point} -body {
    set plus [lindex [row_of $ideal_rows "design review*, M < 0"] 1]
    set minus [lindex [row_of $ideal_rows "design review*, M > 0"] 1]
    list [expr {abs($plus - 9.4) < 0.1}] [expr {abs($minus - 3.7) < 0.1}]
} -result {1 1}

# A given deck: the ideal deck without stray coupling and the study's own
# K file of the pitch must give the ideal study's rows at the pitch

test stray-given-deck {a given deck and K file give the ideal study's rows at both signs} -body {
    set q [stray::q_target $sizing]
    set resistors [lmap position {end middle end} {dict get [stray::loss_resistor $sizing $position $q] resistance}]
    set folder [file join $scratch given]
    file mkdir $folder
    set deck [file join $folder filter.spice]
    set channel [open $deck w]
    puts -nonewline $channel [stray::ideal_deck $sizing $resistors ""]
    close $channel
    lassign [study -out $folder -deck $deck -k [file join $ideal_out pitch_plus.k]] status output
    set rows [table_rows $output]
    list $status [llength $rows] \
        [expr {[lindex $rows 1 1] == [lindex [row_of $ideal_rows "*pitch, M < 0"] 1]}] \
        [expr {[lindex $rows 2 1] == [lindex [row_of $ideal_rows "*pitch, M > 0"] 1]}]
} -result {0 3 1 1}

test stray-given-names {a K file whose inductors the deck lacks fails} -body {
    set folder [file join $scratch names]
    file mkdir $folder
    set deck [file join $folder filter.spice]
    set channel [open $deck w]
    puts -nonewline $channel [stray::ideal_deck $sizing {3677.6 3677.6 3677.6} ""]
    close $channel
    set kfile [k_file names "Kstray_1a_2a l.xfilt.xl1.xl1.la l.xfilt.xl2.xl1.la -0.0041151\n"]
    study -out $folder -deck $deck -k $kfile
} -match glob -result {1 {*FAIL stray-coupling: ngspice failed on *filter_stray_given.spice: Fatal error: kstray_1a_2a: coupling to non-existent inductor l.xfilt.xl1.xl1.la.}}

foreach {name arguments message} {
    deck-alone  {-deck filter.spice}  {FAIL stray-coupling: -deck and -k go together: the K file must name the deck's inductors}
    k-alone     {-k couplings.spice}  {FAIL stray-coupling: -deck and -k go together: the K file must name the deck's inductors}
    no-value    {-deck}               {FAIL stray-coupling: -deck needs a value}
    unknown     {-sign minus}         {FAIL stray-coupling: unknown option '-sign' (known: -build, -deck, -k, -out)}
} {
    test stray-arguments-$name "the study refuses $arguments" -body {
        study {*}$arguments
    } -result [list 1 $message]
}

test stray-given-missing {a missing K file fails before any run} -body {
    study -out [file join $scratch missing] -deck [file join $scratch missing filter.spice] -k [file join $scratch nowhere.k]
} -match glob -result {1 {FAIL stray-coupling: no K file */nowhere.k}}

# K files

test stray-k-read {comments and blank lines are passed over, and negation flips every k} -body {
    set elements [stray::read_k [k_file read "* two couplings\n\nK1 La1 La2 -0.004\nk2 Lb1 Lb2 2e-3\n"]]
    list $elements [stray::negated $elements]
} -result {{{K1 La1 La2 -0.004} {k2 Lb1 Lb2 2e-3}} {{K1 La1 La2 0.004} {k2 Lb1 Lb2 -0.002}}}

foreach {name text message} {
    garbled  "K1 La1 La2 -0.0O4\n"      {line 1 is no K element: K1 La1 La2 -0.0O4}
    short    "K1 La1 -0.004\n"          {line 1 is no K element: K1 La1 -0.004}
    other    "* c\nC1 a b 1p\n"         {line 2 is no K element: C1 a b 1p}
    whole    "K1 La1 La2 1\n"           {line 1 has k = 1}
    empty    "* nothing\n"              {holds no K element}
} {
    test stray-k-$name "a K file with $name fails" -body {
        stray::read_k [k_file $name $text]
    } -returnCodes error -match glob -result "*$message"
}

# Includes

test stray-include-control {the include goes before the control block} -body {
    stray::with_include "* deck\nR1 a 0 1\n.control\nop\n.endc\n.end\n" k.spice
} -result "* deck\nR1 a 0 1\n.include k.spice\n.control\nop\n.endc\n.end\n"

test stray-include-end {with no control block the include goes before .end} -body {
    stray::with_include "* deck\nR1 a 0 1\n.op\n.END\n" k.spice
} -result "* deck\nR1 a 0 1\n.op\n.include k.spice\n.END\n"

test stray-include-neither {a deck with neither fails} -body {
    stray::with_include "* deck\nR1 a 0 1\n" k.spice
} -returnCodes error -result {the deck has neither a .control nor an .end line}

# Measures

test stray-figures-edges {edges of 1500 and 1600 MHz give their mean and 6.45 %} -body {
    set figures [stray::figures "edge_low_hz = 1.5e9\nedge_high_hz = 1.6e9\nripple_db = 0.1\npeak_db = -2.9\n"]
    list [format %.4f [expr {[dict get $figures f0] / 1e6}]] [format %.4f [dict get $figures fbw]] [dict get $figures peak]
} -result {1549.1933 6.4550 -2.9}

test stray-figures-named {f0_mhz and fbw_pct are read as the response bench names them} -body {
    set figures [stray::figures "f0_mhz = 1550\nfbw_pct = 6.5\n"]
    list [dict get $figures f0] [dict get $figures fbw] [format %.3f [expr {[dict get $figures bw] / 1e6}]] [dict exists $figures peak]
} -result {1550000000.0 6.5 100.750 0}

foreach {name text message} {
    none     "ripple_db = 0.1\n"                                  {ngspice printed neither edge_low_hz and edge_high_hz nor f0_mhz and fbw_pct}
    one-edge "edge_low_hz = 1.5e9\nfbw_pct = 6\n"                  {ngspice printed neither edge_low_hz and edge_high_hz nor f0_mhz and fbw_pct}
    twice    "edge_low_hz = 1.5e9\nedge_low_hz = 1.5e9\nedge_high_hz = 1.6e9\n"  {ngspice printed edge_low_hz 2 times}
    garbled  "edge_low_hz = 1.5e9\nedge_high_hz = l.6e9\n"         {ngspice printed edge_high_hz as 'l.6e9', which is no number}
    error    "Error: unknown subckt: xfilt\nedge_low_hz = 1.5e9\nedge_high_hz = 1.6e9\n"  {ngspice reported: Error: unknown subckt: xfilt}
    reversed "edge_low_hz = 1.6e9\nedge_high_hz = 1.5e9\n"         {the 3-dB edges 1600000000.0 and 1500000000.0 Hz are not a band}
    zero-fbw "f0_mhz = 1550\nfbw_pct = 0\n"                        {f0 of 1550000000.0 Hz and fbw of 0.0 % are no passband}
} {
    test stray-figures-$name "an output with $name fails" -body {
        stray::figures $text
    } -returnCodes error -result $message
}

# The study on the schematic, studies/stray_coupling/schematic.tcl

source [file join $root studies stray_coupling schematic.tcl]

set bench "* response bench\nxfilt rfin rfout q0 q1 q2 q3 q4 f0 f1 f2 f3 vdd 0 filt\n.include \$ROOT/build/benches/couplings.spice\n.end\n"

test stray-schematic-deck {the bench's couplings give way to the given K file, and none to a comment} -body {
    set with [stray_schematic::response_deck $bench /nokit/plus.spice]
    set without [stray_schematic::response_deck $bench ""]
    list [regexp -line {^\.include /nokit/plus\.spice$} $with] [string match {*couplings.spice*} $with] \
        [regexp -line {^\* the spirals' stray couplings are left out$} $without] [string match {*$ROOT*} $with]
} -result {1 0 1 0}

test stray-schematic-deck-twice {a bench that includes the couplings twice is refused} -body {
    stray_schematic::response_deck "$bench.include \$ROOT/build/benches/couplings.spice\n" ""
} -returnCodes error -result {the response deck includes the couplings 2 times, not once}

test stray-schematic-deck-none {a bench without the couplings is refused} -body {
    stray_schematic::response_deck "* response bench\n.end\n" ""
} -returnCodes error -result {the response deck includes the couplings 0 times, not once}

foreach {name text message} {
    code     "f0_mhz = 1550\nfbw_pct = 6\nf_code = 7\nq_code = 3.5\ns21_db = -1\n"  {the response bench printed q_code 3.5, which is no code}
    missing  "f0_mhz = 1550\nfbw_pct = 6\nf_code = 7\nq_code = 3\n"               {ngspice printed no s21_db}
    twice    "f0_mhz = 1550\nf0_mhz = 1551\nfbw_pct = 6\nf_code = 7\nq_code = 3\ns21_db = -1\n"  {ngspice printed f0_mhz 2 times}
    garbled  "f0_mhz = nan\nfbw_pct = 6\nf_code = 7\nq_code = 3\ns21_db = -1\n"    {ngspice printed f0_mhz as 'nan', which is no number}
    no-band  "f0_mhz = 1550\nfbw_pct = 0\nf_code = 7\nq_code = 3\ns21_db = -1\n"   {the response bench measured f0 1550.0 MHz and fbw 0.0 %, which is no passband}
} {
    test stray-schematic-figures-$name "a bench output with $name fails" -body {
        stray_schematic::figures $text
    } -returnCodes error -result $message
}

test stray-schematic-figures {the codes are read as whole numbers} -body {
    set figures [stray_schematic::figures "f0_mhz = 1555.27\nfbw_pct = 5.291\nf_code = 8\nq_code = 14\ns21_db = -0.56\n"]
    list [dict get $figures f_code] [dict get $figures q_code] [dict get $figures fbw_pct]
} -result {8 14 5.291}

file delete -force $scratch
cleanupTests
