# Tests of benches/couplings.tcl, the spirals' pitch and their K elements

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches couplings.tcl]
source [file join $root benches ladder_peer.tcl]

set bench [file join $root benches couplings.tcl]
set build [file join $root build]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-couplings-[pid]]
file mkdir $scratch

# The bench as a command, as {exit output}
proc bench {args} {
    global bench
    set failed [catch {exec [info nameofexecutable] $bench {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the bench did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

# The figures of the bench's output as a dict; every line after the first
# must be a figure or the line of the written file
proc printed {output} {
    set lines [split [string trim $output] \n]
    if {![regexp {^couplings lres: Greenhouse sum \d+\.\d+ nH, model half \d+\.\d+ nH$} [lindex $lines 0]]} {
        error "no summary line first in:\n$output"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^([a-z_]+) = (-?\d+(?:\.\d+)?)$} $line - name value]} {
            dict set figures $name $value
        } elseif {![regexp {^couplings: K elements with sign (plus|minus) in \S+$} $line]} {
            error "unread line '$line' in:\n$output"
        }
    }
    return $figures
}

# The coupling in percent of checks/greenhouse.py at each pitch, read here
# apart from the bench
proc coupling_at {pitches} {
    global root build
    set command [list [python] [file join $root checks greenhouse.py] [file join $build gds lres.gds] --cell lres --trace]
    foreach pitch $pitches {
        lappend command --pitch $pitch
    }
    set output [exec {*}$command 2>@1]
    return [lmap pitch $pitches {
        if {![regexp -line "^coupling_pct_$pitch = (\\S+)\$" $output - value]} {
            error "no coupling at $pitch um in:\n$output"
        }
        set value
    }]
}

# One run of the bench with the K file of the plus sign, and the row in this
# process for the other tests
set path_plus [file join $scratch plus.spice]
lassign [bench -write $path_plus] status_plus output_plus
puts $output_plus
set figures [printed $output_plus]
set row [couplings::row $build]

# The pitch

test couplings-run {the bench runs and prints the pitch, both pairs and their k} -body {
    list $status_plus [dict keys $figures]
} -result {0 {pitch_um mutual_nh coupling_pct k mutual_nh_outer coupling_pct_outer k_outer coupling_pct_closer}}

test couplings-pitch-limit {the pitch meets 0.5 % and the pitch 5 um less does not} -body {
    set pitch [dict get $figures pitch_um]
    lassign [coupling_at [list $pitch [expr {$pitch - 5}]]] at closer
    puts "pitch $pitch um: $at %, and $closer % at [expr {$pitch - 5}] um"
    list [expr {$pitch % 5}] [expr {$at <= 0.5}] [expr {$closer > 0.5}] \
        [expr {$at == [dict get $figures coupling_pct] && $closer == [dict get $figures coupling_pct_closer]}]
} -result {0 1 1 1}

test couplings-outer {the outer pair is read at twice the pitch, weaker and of the same sign} -body {
    set pitch [dict get $figures pitch_um]
    lassign [coupling_at [list [expr {2 * $pitch}]]] outer
    list [expr {$outer == [dict get $figures coupling_pct_outer]}] \
        [expr {[dict get $figures coupling_pct_outer] < [dict get $figures coupling_pct]}] \
        [expr {[dict get $figures mutual_nh] < 0 && [dict get $figures mutual_nh_outer] < 0}]
} -result {1 1 1}

test couplings-k {k is M / (4 half) for both pairs} -body {
    set half [couplings::half [bench_reading::inductor_sizes [file join $build spice lres.spice]]]
    lmap name {{} _outer} {
        expr {abs([dict get $figures k$name] - [dict get $figures mutual_nh$name] / (4 * $half)) < 1e-6}
    }
} -result {1 1}

# Missing and garbled inputs

proc partial_build {name gds netlist} {
    global scratch build
    set folder [file join $scratch $name]
    file mkdir [file join $folder gds] [file join $folder spice]
    if {$netlist} {
        file copy -force [file join $build spice lres.spice] [file join $folder spice]
    }
    if {$gds eq "copy"} {
        file copy -force [file join $build gds lres.gds] [file join $folder gds]
    } elseif {$gds eq "text"} {
        set channel [open [file join $folder gds lres.gds] w]
        puts $channel "no GDS here"
        close $channel
    }
    return $folder
}

foreach {name gds netlist message} {
    no-gds     none 1 {FAIL couplings: no GDS file */gds/lres.gds}
    text-gds   text 1 {FAIL couplings: greenhouse exited with 1: FAIL */lres.gds: not a GDS file (no GDS header record)}
    no-netlist copy 0 {FAIL couplings: no netlist */spice/lres.spice}
} {
    test couplings-input-$name "the bench fails on $name and writes no K file" -body {
        set folder [partial_build $name $gds $netlist]
        set path [file join $folder couplings.spice]
        lassign [bench -build $folder -write $path] status output
        list $status [string match $message $output] [file exists $path] [glob -nocomplain -directory $folder *.part]
    } -result {1 1 0 {}}
}

foreach {name arguments message} {
    sign-word   {-sign nokit}    {FAIL couplings: -sign must be plus or minus, not 'nokit'}
    sign-empty  {-sign}          {FAIL couplings: -sign needs a value}
    unknown     {-pitch 375}     {FAIL couplings: unknown option '-pitch' (known: -build, -sign, -write)}
} {
    test couplings-arguments-$name "the bench refuses $arguments" -body {
        bench {*}$arguments
    } -result [list 1 $message]
}

set greenhouse_text {greenhouse lres: 4 turns, 51 segments, 3 radial leads left out, 0 segments off the path from LA to LB
inductance_nh = 3.762
mutual_nh_375 = -0.018070
coupling_pct_375 = 0.4803}

test couplings-read {a whole greenhouse output is read} -body {
    couplings::read_greenhouse $greenhouse_text lres 375
} -result {inductance 3.762 pitches {375 {mutual -0.01807 coupling 0.4803}}}

foreach {name from to message} {
    garbled-figure  {coupling_pct_375 = 0.4803}  {coupling_pct_375 = 0.48O3}
        {greenhouse printed a line that cannot be read: 'coupling_pct_375 = 0.48O3'}
    extra-line      {inductance_nh = 3.762}      "inductance_nh = 3.762\nFAIL greenhouse lres: 4 turns counted, 2 expected"
        {greenhouse printed a line that cannot be read: 'FAIL greenhouse lres: 4 turns counted, 2 expected'}
    no-summary      {greenhouse lres: 4 turns, 51 segments}  {lres: 4 turns, 51 segments}
        {greenhouse printed no summary line first but 'lres: 4 turns, 51 segments, 3 radial leads left out, 0 segments off the path from LA to LB'}
    other-cell      {greenhouse lres:}           {greenhouse lres_two:}
        {greenhouse read cell lres_two, not lres}
    no-mutual       "\nmutual_nh_375 = -0.018070"  {}
        {greenhouse printed no mutual_nh_375}
    twice           {inductance_nh = 3.762}      "inductance_nh = 3.762\ninductance_nh = 3.762"
        {greenhouse printed inductance_nh twice}
    other-pitch     {_375}                       {_370}
        {greenhouse printed no mutual_nh_375}
    negative        {coupling_pct_375 = 0.4803}  {coupling_pct_375 = -0.4803}
        {greenhouse gave a negative coupling of -0.4803 % at 375 um}
    zero-inductance {inductance_nh = 3.762}      {inductance_nh = 0.000}
        {greenhouse gave an inductance of 0.0 nH}
} {
    test couplings-read-$name "a greenhouse output with $name fails" -body {
        couplings::read_greenhouse [string map [list $from $to] $greenhouse_text] lres 375
    } -returnCodes error -result $message
}

test couplings-read-empty {an empty greenhouse output fails} -body {
    couplings::read_greenhouse "" lres 375
} -returnCodes error -result {greenhouse printed no summary line first but ''}

test couplings-greenhouse-over {a pitch inside the spiral stops the run with greenhouse's failure} -body {
    couplings::greenhouse [file join $build gds lres.gds] lres 150
} -returnCodes error -match glob -result {greenhouse exited with 1: FAIL *: a copy moved by 150 um lies over the spiral, whose turns are 201.601 um wide}

# The search on a made-up coupling that falls as the cube of the pitch,
# 0.5 % at the pitch given

proc cube {at pitches} {
    set result {}
    foreach pitch $pitches {
        dict set result $pitch [expr {0.5 * ($at / double($pitch)) ** 3}]
    }
    return $result
}

foreach {name at pitch closer} {
    on-grid       300     300 295
    just-past     300.001 305 300
    just-inside   299.999 300 295
    first-step    206     210 205
    last-step     996     1000 995
} {
    test couplings-search-$name "0.5 % at $at um gives the pitch $pitch" -body {
        set found [couplings::search [list cube $at] 5 0.5 201.6 1000 8 6]
        list [dict get $found pitch] [dict get $found closer]
    } -result [list $pitch $closer]
}

test couplings-search-least {a coupling within the limit at the least pitch gives it, with none closer} -body {
    set found [couplings::search [list cube 150] 5 0.5 201.6 1000 8 6]
    list [dict get $found pitch] [dict get $found closer]
} -result {205 {}}

test couplings-search-farthest {a coupling above the limit at the farthest pitch fails} -body {
    couplings::search [list cube 1001] 5 0.5 201.6 1000 8 6
} -returnCodes error -match glob -result {the coupling is 0.501* % at 1000 um, above the 0.5 % limit at every pitch tried}

test couplings-search-runs {a search of too few runs fails} -body {
    couplings::search [list cube 300] 5 0.5 201.6 1000 8 2
} -returnCodes error -result {the pitch search did not end in 2 runs}

# Within the limit from 300 to 500 um and beyond 700 um, above it elsewhere
proc rising {pitches} {
    set result {}
    foreach pitch $pitches {
        dict set result $pitch [expr {$pitch < 300 || ($pitch >= 500 && $pitch < 700) ? 0.6 : 0.4}]
    }
    return $result
}

test couplings-search-rising {a coupling that rises again with the pitch fails} -body {
    couplings::search rising 5 0.5 201.6 1000 8 6
} -returnCodes error -match glob -result {the coupling rises with the pitch: 0.6 % at * um, above the 0.5 % limit, but 0.4 % at * um}

test couplings-bracket-orders {the bracket is the same whichever order the pitches were measured in} -body {
    set values {300 0.6 400 0.45 350 0.52 500 0.3}
    set reversed [dict create]
    foreach {value pitch} [lreverse $values] {
        dict set reversed $pitch $value
    }
    list [couplings::bracket $values 0.5] [couplings::bracket $reversed 0.5]
} -result {{350 400} {350 400}}

test couplings-bracket-rise {a pitch above the limit beyond one within it fails} -body {
    couplings::bracket {300 0.6 350 0.45 400 0.52} 0.5
} -returnCodes error -result {the coupling rises with the pitch: 0.52 % at 400 um, above the 0.5 % limit, but 0.45 % at 350 um}

foreach {name values message} {
    word     {205 high 1000 0.1}  {the measure gave 'high' at 205 um, which is no coupling}
    missing  {1000 0.1}           {the measure gave no coupling at 205 um}
    negative {205 -1 1000 0.1}    {the measure gave '-1' at 205 um, which is no coupling}
} {
    test couplings-search-measure-$name "a measure with a $name value fails" -body {
        couplings::search [list apply [list pitches [list return $values]]] 5 0.5 201.6 1000 8 6
    } -returnCodes error -result $message
}

# K elements

test couplings-coefficient {k is M / (4 half), with the opposite sign for minus} -body {
    list [couplings::coefficient -0.02 1.25 plus] [couplings::coefficient -0.02 1.25 minus]
} -result {-0.004 0.004}

foreach {name arguments message} {
    sign    {-0.02 1.25 nokit}  {the sign must be plus or minus, not 'nokit'}
    half    {-0.02 0 plus}      {the half inductance must be positive, not '0'}
    whole   {-5 1.25 plus}      {a mutual of -5 nH on halves of 1.25 nH gives k = -1.0}
} {
    test couplings-coefficient-$name "a coefficient with a bad $name fails" -body {
        couplings::coefficient {*}$arguments
    } -returnCodes error -result $message
}

test couplings-lines {each pair of spirals couples its four pairs of halves} -body {
    couplings::k_lines {{La1 Lb1} {La2 Lb2}} 1.25 {{1 2} -0.02} plus
} -result {{Kstray_1a_2a La1 La2 -0.0040000} {Kstray_1a_2b La1 Lb2 -0.0040000} {Kstray_1b_2a Lb1 La2 -0.0040000} {Kstray_1b_2b Lb1 Lb2 -0.0040000}}

foreach {name mutuals message} {
    order   {{2 1} -0.02}    {the pair 2 1 must be in order}
    beyond  {{1 3} -0.02}    {there is no spiral 3 of 2}
    single  {{1} -0.02}      {a pair of spirals must name two, not '1'}
} {
    test couplings-lines-$name "a pair out of $name fails" -body {
        couplings::k_lines {{La1 Lb1} {La2 Lb2}} 1.25 $mutuals plus
    } -returnCodes error -result $message
}

proc k_elements {path} {
    return [regexp -all -inline -line {^K\S+ \S+ \S+ \S+$} [read_text $path]]
}

test couplings-file {the file says that it is generated and holds twelve K lines on the bench's halves} -body {
    set lines [k_elements $path_plus]
    list [string match "* Generated by benches/couplings.tcl *" [lindex [split [read_text $path_plus] \n] 0]] \
        [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result [list 1 12 [format "Kstray_1a_2a l.xfilt.xl1.xl1.la l.xfilt.xl2.xl1.la %.7f" [dict get $figures k]] \
    [format "Kstray_1b_3b l.xfilt.xl1.xl1.lb l.xfilt.xl3.xl1.lb %.7f" [dict get $figures k_outer]]]

test couplings-file-minus {the minus sign writes every k negated} -body {
    set path [file join $scratch minus.spice]
    couplings::write $path $row minus
    set plus [lmap line [k_elements $path_plus] {lindex $line end}]
    set minus [lmap line [k_elements $path] {lindex $line end}]
    list [llength $minus] [lmap a $plus b $minus {expr {$a == -$b && $a != 0}}]
} -result {12 {1 1 1 1 1 1 1 1 1 1 1 1}}

# The K lines in ngspice
#
# The three spirals of the bench's file are lres instances in a subcircuit
# instance xfilt. A current from LA to LB of the first, with every centre
# tap grounded, gives the mutual inductance to each other one as the
# voltage from LA to LB across it. At f0 the capacitance C_s across each
# spiral raises that voltage by about 2 %, so the magnetic figure is read
# well below the self-resonance, at 100 MHz.

proc mutuals {folder kfile {frequency 1e8}} {
    global build
    set models [file join $build models inductor3.spice]
    set netlist [file join $build spice lres.spice]
    foreach path [list $models $netlist $kfile] {
        if {![file isfile $path]} {
            error "no $path"
        }
    }
    set deck "* Three lres in a row with their stray couplings\n"
    append deck ".include $models\n.include $netlist\n"
    append deck ".subckt row a1 b1 a2 b2 a3 b3\nxl1 a1 b1 0 lres\nxl2 a2 b2 0 lres\nxl3 a3 b3 0 lres\n.ends\n"
    append deck "xfilt a1 b1 a2 b2 a3 b3 row\nI1 b1 a1 dc 0 ac 1\n.include $kfile\n"
    append deck [string map [list @F@ $frequency] {.control
set num_threads=1
set numdgt=10
ac lin 1 @F@ @F@
let neighbour_h = real(imag(v(a2) - v(b2)) / (2 * pi * frequency))
let outer_h = real(imag(v(a3) - v(b3)) / (2 * pi * frequency))
print neighbour_h outer_h
.endc
.end
}]
    set output [ladder_peer::simulate $folder row $deck]
    set result {}
    foreach name {neighbour_h outer_h} {
        if {![regexp -line "^$name = (\\S+)\$" $output - value] || ![string is double -strict $value]} {
            error "ngspice printed no $name in:\n$output"
        }
        lappend result [expr {$value * 1e9}]
    }
    return $result
}

proc within {value reference fraction} {
    return [expr {abs($value / $reference - 1) <= $fraction}]
}

test couplings-ngspice {the file's K lines give the Greenhouse mutuals between the spirals' ports within 2 %} -body {
    lassign [mutuals [file join $scratch ngspice] $path_plus] neighbour outer
    puts [format "ngspice: %.6f nH to the neighbour against %.6f nH, %.6f nH to the outer one against %.6f nH" \
        $neighbour [dict get $figures mutual_nh] $outer [dict get $figures mutual_nh_outer]]
    lassign [mutuals [file join $scratch ngspice-f0] $path_plus 1.55e9] at_f0
    puts [format "ngspice at 1.55 GHz: %.6f nH to the neighbour, %+.2f %% on the figure at 100 MHz" \
        $at_f0 [expr {100 * ($at_f0 / $neighbour - 1)}]]
    list [within $neighbour [dict get $figures mutual_nh] 0.02] [within $outer [dict get $figures mutual_nh_outer] 0.02]
} -result {1 1}

test couplings-ngspice-half {K lines of M / (2 half) give twice the mutual and fail the 2 %} -body {
    set mutuals [dict create {1 2} [dict get $row neighbours mutual] {2 3} [dict get $row neighbours mutual] \
        {1 3} [dict get $row outer mutual]]
    set path [file join $scratch doubled.spice]
    set channel [open $path w]
    puts $channel "* K lines of M / (2 half), written by tests/couplings.test"
    puts $channel [join [couplings::k_lines [couplings::filter_names] [expr {[dict get $row half] / 2}] $mutuals plus] \n]
    close $channel
    lassign [mutuals [file join $scratch doubled] $path] neighbour outer
    list [within $neighbour [dict get $figures mutual_nh] 0.02] [within $outer [dict get $figures mutual_nh_outer] 0.02] \
        [format %.3f [expr {$neighbour / [dict get $figures mutual_nh]}]]
} -result {0 0 2.000}

file delete -force $scratch
cleanupTests
