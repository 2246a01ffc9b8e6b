# Tests of the LC ladder peer of the sizing's inverter-coupled filter

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches ladder_peer.tcl]

set bench [file join $root benches ladder_peer.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-ladder-[pid]]
file mkdir $scratch
set pi $ladder_peer::pi

# The bench as a command, run in a folder of its own, as {exit output}
proc bench {folder args} {
    global bench scratch
    set failed [catch {exec [info nameofexecutable] $bench [file join $scratch $folder] {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the bench did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

# The outcome at the end of the bench's line for a figure
proc outcome {output label} {
    set found [regexp -all -inline -line "^$label: .*, (pass|fail)\$" $output]
    if {[llength $found] != 2} {
        error "the bench printed [expr {[llength $found] / 2}] lines for $label"
    }
    return [lindex $found 1]
}

# The whole bench

test ladder-bench-pass {at 1.55 GHz and 5 % the inverter-coupled filter agrees with the ladder in f0, bandwidth and ripple} -body {
    lassign [bench pass] status output
    puts $output
    list $status [outcome $output f0] [outcome $output "3-dB bandwidth"] [outcome $output ripple] \
        [lindex [split [string trim $output] \n] end]
} -result {0 pass pass pass PASS}

test ladder-bench-c12-doubled {with C12 doubled the bandwidth comparison fails and the bench exits 1} -body {
    lassign [bench doubled --c12-scale 2] status output
    puts $output
    list $status [outcome $output "3-dB bandwidth"] [lindex [split [string trim $output] \n] end]
} -result {1 fail FAIL}

test ladder-bench-no-ngspice {with no ngspice on the path the bench fails and exits 2} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
    file mkdir $env(PATH)
    try {
        lassign [bench no-ngspice] status output
    } finally {
        set env(PATH) $saved
    }
    list $status [lindex [split [string trim $output] \n] end]
} -result {2 FAIL}

foreach {name arguments message} {
    no-value  {--c12-scale}         {--c12-scale needs a value}
    word      {--c12-scale double}  {--c12-scale must be a positive number, not 'double'}
    zero      {--c12-scale 0}       {--c12-scale must be a positive number, not '0'}
    negative  {--c12-scale -2}      {--c12-scale must be a positive number, not '-2'}
    unknown   {--c01-scale 2}       {unknown option --c01-scale (known: --c12-scale)}
} {
    test ladder-bench-arguments-$name "the bench refuses $name and exits 2" -body {
        lassign [bench arguments-$name {*}$arguments] status output
        list $status [string match "*ladder-peer: $message\nFAIL" $output]
    } -result {2 1}
}

# The ladder alone
#
# A lossless ladder from the prototype is centred on f0 and keeps the
# prototype's ripple, and its 3-dB band is bw times the prototype's 3-dB
# edge, from the Chebyshev closed form

test ladder-alone {the ladder gives f0, the prototype's 3-dB bandwidth and 0.1 dB of ripple} -body {
    set sizing [ladder_peer::sizing 1.55e9 0.05 27]
    set figures [ladder_peer::figures [ladder_peer::simulate [file join $scratch alone] ladder [ladder_peer::ladder_deck $sizing]]]
    set epsilon [expr {sqrt(10 ** 0.01 - 1)}]
    set x [expr {sqrt(10 ** 0.3 - 1) / $epsilon}]
    set edge [expr {cosh(log($x + sqrt($x ** 2 - 1)) / 3)}]
    set bandwidth [expr {0.05 * $edge * 1.55e9}]
    puts [format "ladder alone: f0 %.4f MHz, 3-dB bandwidth %.4f MHz against %.4f MHz, ripple %.5f dB" \
        [expr {[dict get $figures f0] / 1e6}] [expr {[dict get $figures bw] / 1e6}] [expr {$bandwidth / 1e6}] \
        [dict get $figures ripple]]
    list [expr {abs([dict get $figures f0] / 1.55e9 - 1) < 1e-4}] \
        [expr {abs([dict get $figures bw] / $bandwidth - 1) < 5e-4}] \
        [expr {abs([dict get $figures ripple] - 0.1) < 0.002}]
} -result {1 1 1}

test ladder-elements-resonate {every shunt and series LC of the ladder resonates at f0} -body {
    set elements [ladder_peer::ladder_elements [tauvane::size::chebyshev 3 0.1] 1.55e9 0.05 50.0]
    lmap index {1 2 3} {
        format %.6f [expr {1 / (2 * $pi * sqrt([dict get $elements L$index] * [dict get $elements C$index])) / 1e9}]
    }
} -result {1.550000 1.550000 1.550000}

test ladder-elements-fourth-order {a fourth-order prototype is refused} -body {
    ladder_peer::ladder_elements [tauvane::size::chebyshev 4 0.1] 1.55e9 0.05 50.0
} -returnCodes error -match glob -result {the ladder needs a third-order prototype*}

test ladder-elements-terminations {a prototype with unequal terminations is refused} -body {
    ladder_peer::ladder_elements {1.0 1.03 1.15 1.03 1.2} 1.55e9 0.05 50.0
} -returnCodes error -result {the ladder needs equal terminations, g0 = g4 = 1, not 1.0 and 1.2}

# Comparison on given figures

set ladder {f0 1.55e9 bw 1.0e8 ripple 0.1}

proc changed {name how} {
    global ladder
    set value [dict get $ladder $name]
    set inverter $ladder
    if {$name eq "ripple"} {
        dict set inverter $name [expr {$value + $how}]
    } else {
        dict set inverter $name [expr {$value * $how}]
    }
    return $inverter
}

foreach {name figure how result} {
    f0-above-past       f0      1.0051   fail
    f0-above-inside     f0      1.0049   pass
    f0-below-past       f0      0.9949   fail
    f0-below-inside     f0      0.9951   pass
    bw-above-past       bw      1.0301   fail
    bw-above-inside     bw      1.0299   pass
    bw-below-past       bw      0.9699   fail
    bw-below-inside     bw      0.9701   pass
    ripple-above-past   ripple  0.051    fail
    ripple-above-inside ripple  0.049    pass
    ripple-below-past   ripple  -0.051   fail
    ripple-below-inside ripple  -0.049   pass
} {
    test ladder-compare-$name "$figure changed by $how gives $result for $figure alone" -body {
        set rows [ladder_peer::compare $ladder [changed $figure $how]]
        list [lmap row $rows {lindex $row end}] [ladder_peer::verdict $rows]
    } -result [list [lmap other {f0 bw ripple} {expr {$other eq $figure ? $result : "pass"}}] \
        [expr {$result eq "pass" ? "PASS" : "FAIL"}]]
}

test ladder-compare-roles {f0 0.51 % apart fails with the ladder high as with the ladder low} -body {
    set high [changed f0 1.0051]
    list [lindex [ladder_peer::compare $high $ladder] 0 end] [lindex [ladder_peer::compare $ladder $high] 0 end]
} -result {fail fail}

foreach {name outcomes result} {
    all-pass   {pass pass pass}  PASS
    first      {fail pass pass}  FAIL
    middle     {pass fail pass}  FAIL
    last       {pass pass fail}  FAIL
} {
    test ladder-verdict-$name "rows $outcomes give $result" -body {
        ladder_peer::verdict [lmap name {f0 bw ripple} outcome $outcomes {list $name 1 1 0 1 $outcome}]
    } -result $result
}

test ladder-verdict-short {a comparison of two rows is an error} -body {
    ladder_peer::verdict {{f0 1 1 0 1 pass} {bw 1 1 0 1 pass}}
} -returnCodes error -result {the comparison has 2 rows, not 3}

test ladder-compare-missing {an inverter-coupled filter with no ripple is an error} -body {
    ladder_peer::compare $ladder [dict remove $ladder ripple]
} -returnCodes error -result {the inverter has no ripple}

test ladder-compare-word {a ladder bandwidth that is no number is an error} -body {
    ladder_peer::compare [dict replace $ladder bw wide] $ladder
} -returnCodes error -result {the ladder's bw 'wide' is no number}

test ladder-compare-zero {a ladder f0 of zero is an error} -body {
    ladder_peer::compare [dict replace $ladder f0 0] $ladder
} -returnCodes error -result {the ladder's f0 0 is not positive}

# Measures on given ngspice output

set printed {
No. of Data Rows : 20001
edge_low_hz = 1.4977730000e+09
edge_high_hz = 1.6064370000e+09
ripple_db = 9.6238060000e-02
Note: Simulation executed from .control section
}

test ladder-figures-read {edges 1497.773 and 1606.437 MHz give their geometric mean and difference} -body {
    set figures [ladder_peer::figures $printed]
    format "%.3f %.3f %.5f" [expr {[dict get $figures f0] / 1e6}] [expr {[dict get $figures bw] / 1e6}] \
        [dict get $figures ripple]
} -result {1551.154 108.664 0.09624}

foreach {name changes message} {
    no-ripple  {{ripple_db = \S+\n} {}}
        {ngspice printed no ripple_db}
    no-edge    {{edge_high_hz = \S+\n} {}}
        {ngspice printed no edge_high_hz}
    garbled    {{(ripple_db = 9\.6238060000e-02)} {\1x}}
        {ngspice printed ripple_db as '9.6238060000e-02x', which is no number}
    nan        {{(ripple_db =) \S+} {\1 nan}}
        {ngspice printed ripple_db as 'nan', which is no number}
    empty      {{(edge_low_hz =) \S+} {\1}}
        {ngspice printed edge_low_hz as '', which is no number}
    twice      {{(edge_low_hz = \S+\n)} {\1\1}}
        {ngspice printed edge_low_hz 2 times}
    error-line {{(No\. of Data Rows)} "Error: measure  low  when(WHEN) : out of interval\n\\1"}
        {ngspice reported: Error: measure  low  when(WHEN) : out of interval}
    swapped    {{edge_low_hz = 1\.497} {edge_low_hz = 1.697}}
        {the 3-dB edges 1697773000.0 and 1606437000.0 Hz are not a band}
    negative   {{ripple_db = 9} {ripple_db = -9}}
        {the ripple -0.09623806 dB is negative}
    nothing    {{^.*$} {}}
        {ngspice printed no edge_low_hz}
} {
    test ladder-figures-$name "output with $name is refused" -body {
        set output $printed
        foreach {pattern replacement} $changes {
            if {![regsub -all $pattern $output $replacement output]} {
                error "the change '$pattern' does not apply"
            }
        }
        ladder_peer::figures $output
    } -returnCodes error -result $message
}

# Runs that cannot be measured

test ladder-run-flat {a flat response, which has no 3-dB edge, fails its measures} -body {
    set deck "* flat\nV1 in 0 dc 0 ac 2\nR1 in p 50\nR2 p 0 50\n[ladder_peer::control p 1.55e9]"
    ladder_peer::figures [ladder_peer::simulate [file join $scratch flat] flat $deck]
} -returnCodes error -match glob -result {ngspice reported: Error: measure  low *}

test ladder-run-garbled-deck {a deck that ngspice cannot read fails the run} -body {
    ladder_peer::simulate [file join $scratch garbled] garbled "* garbled\nV1 in 0 dc 0 ac 2\nR1 in p\n.end\n"
} -returnCodes error -match glob -result {ngspice failed on *garbled.spice: *}

file delete -force $scratch
cleanupTests
