# Tests of benches/second_response.tcl, the filter's schematic against the
# sizing's ideal filter at the sizing's codes

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches second_response.tcl]

set pi 3.141592653589793

# Comparison, a case just inside and one just past each limit on both sides

proc rows_for {f0 bw} {
    second_response::compare {f0 1.55e9 bw 1e8} [dict create f0 $f0 bw $bw]
}

proc shifted {reference limit points} {
    expr {$reference * (1 + ($limit + $points) / 100.0)}
}

set f0_limit [dict get $second_response::limits f0]
set bw_limit [dict get $second_response::limits bw]
set cases [list \
    f0-inside-high [shifted 1.55e9 $f0_limit -0.01] 1e8 {PASS second response} \
    f0-past-high [shifted 1.55e9 $f0_limit 0.01] 1e8 {FAIL second response: f0 outside the limit} \
    f0-inside-low [shifted 1.55e9 -$f0_limit 0.01] 1e8 {PASS second response} \
    f0-past-low [shifted 1.55e9 -$f0_limit -0.01] 1e8 {FAIL second response: f0 outside the limit} \
    bw-inside-high 1.55e9 [shifted 1e8 $bw_limit -0.01] {PASS second response} \
    bw-past-high 1.55e9 [shifted 1e8 $bw_limit 0.01] {FAIL second response: bw outside the limit} \
    bw-inside-low 1.55e9 [shifted 1e8 -$bw_limit 0.01] {PASS second response} \
    bw-past-low 1.55e9 [shifted 1e8 -$bw_limit -0.01] {FAIL second response: bw outside the limit} \
    both-past [shifted 1.55e9 $f0_limit 0.5] [shifted 1e8 -$bw_limit -0.5] \
        "FAIL second response: f0 outside the limit\nFAIL second response: bw outside the limit"]

foreach {name f0 bw verdict} $cases {
    test second-response-$name "a schematic at $f0 Hz and $bw Hz" -body {
        second_response::verdict [rows_for $f0 $bw]
    } -result $verdict
}

test second-response-missing {a figure missing from the schematic is an error} -body {
    catch {second_response::compare {f0 1.55e9 bw 1e8} {f0 1.55e9}} message
    set message
} -result {the schematic filter has no bw}

test second-response-garbled {a garbled figure is an error} -body {
    catch {second_response::compare {f0 1.55e9 bw 1e8} {f0 1.55e9 bw 1e8x}} message
    set message
} -result {the schematic filter's bw '1e8x' is no number}

test second-response-row-count {a verdict on too few rows is an error} -body {
    catch {second_response::verdict [lrange [rows_for 1.55e9 1e8] 0 0]} message
    set message
} -result {the comparison has 1 rows, not 2}

# Figures that ngspice printed

test second-response-value-twice {a figure printed twice is an error} -body {
    catch {bench_reading::figure "resonance_hz = 1.55e9\nresonance_hz = 1.56e9\n" resonance_hz} message
    set message
} -result {ngspice printed resonance_hz 2 times}

test second-response-value-garbled {a figure that is no number is an error} -body {
    catch {bench_reading::figure "resonance_hz = nan\n" resonance_hz} message
    set message
} -result {ngspice printed resonance_hz as 'nan', which is no number}

test second-response-negative-loss {a resonator with negative conductance has no unloaded Q} -body {
    set output "resonance_hz = 1.55e9\nresonance_g = -1e-4\nresonance_slope = 5e-12\nresonance_tilt = -4e-12\n"
    catch {second_response::resonator_loss $output} message
    string match {*is not lossy*} $message
} -result 1

test second-response-tilt-missing {a resonator without its tilt is an error} -body {
    set output "resonance_hz = 1.55e9\nresonance_g = 1e-4\nresonance_slope = 5e-12\n"
    catch {second_response::resonator_loss $output} message
    set message
} -result {ngspice printed no resonance_tilt}

# Codes: the -3 dB code rounded up, a whole one kept, and codes outside the
# range refused

proc sizing_at {f_code needed} {
    dict create rows [dict create {tt 27} [dict create code $f_code]] \
        mirror [dict create codes [dict create {tt 27} [dict create needed $needed]]]
}

test second-response-codes-up {a Q code between two is rounded up} -body {
    second_response::codes [sizing_at 7 12.65]
} -result {f 7 q 13}

test second-response-codes-whole {a whole Q code is kept} -body {
    second_response::codes [sizing_at 7 13.0]
} -result {f 7 q 13}

test second-response-codes-low {a Q code under 0 is refused} -body {
    catch {second_response::codes [sizing_at 7 -1.5]} message
    set message
} -result {the sizing's Q code at -3 dB is -1.50, outside 0 to 31}

test second-response-codes-high {a Q code over the top is refused} -body {
    catch {second_response::codes [sizing_at 7 31.2]} message
    set message
} -result {the sizing's Q code at -3 dB is 31.20, outside 0 to 31}

# The filter's netlist and its copies

proc mim_of {text name} {
    regexp -line "^$name \\S+ \\S+ cap_cmim w=(\\S+)u l=(\\S+)u" $text - w l
    expr {1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l)}
}

test second-response-netlist-missing {a build without the filter's netlist is refused} -body {
    set build [scratch]
    file mkdir [file join $build spice]
    catch {second_response::filter_text $build} message
    string match {no filter netlist *; run make views first} $message
} -result 1

test second-response-netlist-garbled {a netlist cut before the end of filt is refused} -body {
    set build [scratch]
    file mkdir [file join $build spice]
    set channel [open [file join $build spice filt.spice] w]
    puts $channel ".subckt filt rfin rfout q0 q1 q2 q3 q4 f0 f1 f2 f3 vdd vss\nxl1 x1 y1 vdd lres"
    close $channel
    catch {second_response::filter_text $build} message
    string match {*holds no whole subcircuit filt} $message
} -result 1

set text [second_response::filter_text [file join $root build]]

test second-response-scaled {the copy's MIMs hold the factor's capacitance by the kit's model within 0.01 %} -body {
    set result {}
    foreach {pattern count factor names} {XCC* 2 1.1 {XCC1 XCC2} XCF* 6 1.03 {XCF1_0 XCF2_1 XCF3_1}} {
        set copy [second_response::scaled $text $pattern $count $factor]
        foreach name $names {
            lappend result [expr {abs([mim_of $copy $name] / [mim_of $text $name] / $factor - 1) < 1e-4}]
        }
    }
    set result
} -result {1 1 1 1 1}

test second-response-scaled-others {the copy leaves the other MIMs as they were} -body {
    set copy [second_response::scaled $text XCC* 2 1.1]
    list [expr {[mim_of $copy XCI1] == [mim_of $text XCI1]}] [expr {[mim_of $copy XCF2_0] == [mim_of $text XCF2_0]}]
} -result {1 1}

test second-response-scaled-count {a copy that finds fewer MIMs than named is refused} -body {
    catch {second_response::scaled "XCC1 x1 x2 cap_cmim w=17.3u l=17.3u" XCC* 2 1.1} message
    set message
} -result {the filter has 1 MIMs XCC*, not 2}

test second-response-scaled-square {a MIM that is no square is refused} -body {
    catch {second_response::scaled "XCC1 x1 x2 cap_cmim w=17.3u l=18u" XCC* 1 1.1} message
    set message
} -result {XCC1 is 17.3 um by 18 um, not a square}

# The measure of a resonator: a series R and L across a C, 4 nH with 5 ohm
# and 2.6 pF, whose conductance R / (R^2 + w^2 L^2) falls with frequency

test second-response-measure {the measure gives the Q, resonance and tilt of a known tank within 0.5 %} -body {
    set folder [file join [file dirname [scratch]] tank]
    set lines [list "* Tank of a series R and L across a C" "R1 a m 5" "L1 m b 4e-9" "C1 a b 2.6e-12" \
        "Rb b 0 1" "Iac b a dc 0 ac 1" {*}[second_response::measure_lines a b 1.55e9]]
    set loss [second_response::resonator_loss [ladder_peer::simulate $folder tank [join $lines \n]]]
    set frequency [dict get $loss frequency]
    set omega [expr {2 * $pi * $frequency}]
    set conductance [expr {5.0 / (25 + ($omega * 4e-9) ** 2)}]
    set susceptance_slope [expr {2.6e-12 + 4e-9 * (($omega * 4e-9) ** 2 - 25) / (25 + ($omega * 4e-9) ** 2) ** 2}]
    set q [expr {$omega / 2 * $susceptance_slope / $conductance}]
    set tilt [expr {-2 * 5.0 * ($omega * 4e-9) ** 2 / ($frequency * (25 + ($omega * 4e-9) ** 2) ** 2)}]
    set resonance [expr {sqrt(1 / (4e-9 * 2.6e-12) - 25 / 16e-18) / (2 * $pi)}]
    list [expr {abs($frequency / $resonance - 1) < 0.005}] \
        [expr {abs([dict get $loss conductance] / $conductance - 1) < 0.005}] \
        [expr {abs([dict get $loss q] / $q - 1) < 0.005}] \
        [expr {abs([dict get $loss tilt] / $tilt - 1) < 0.005}]
} -result {1 1 1 1}

# The lossy spiral of the ideal filter: across X and Y it keeps the
# lossless spiral's susceptance and slope at f0, and its conductance falls
# at the tilt, each by differences of its admittance

proc across {resistance reactance added f0 frequency} {
    set ratio [expr {double($frequency) / $f0}]
    set x [expr {$reactance * $ratio}]
    list [expr {$resistance / ($resistance ** 2 + $x ** 2)}] \
        [expr {-$x / ($resistance ** 2 + $x ** 2) + $added * $ratio}]
}

test second-response-spiral-loss {the lossy spiral keeps the susceptance and its slope and gives the tilt} -body {
    set f0 1.55e9
    set reactance 39.56
    set tilt -4.1e-12
    lassign [second_response::spiral_loss $reactance $tilt $f0] resistance kept added
    set delta [expr {1e-4 * $f0}]
    lassign [across $resistance $kept $added $f0 $f0] - at
    lassign [across $resistance $kept $added $f0 [expr {$f0 + $delta}]] up_g up_b
    lassign [across $resistance $kept $added $f0 [expr {$f0 - $delta}]] down_g down_b
    set lossless_slope [expr {(-1.0 / ($reactance * (1 + 1e-4)) + 1.0 / ($reactance * (1 - 1e-4))) / (2 * $delta)}]
    list [expr {abs($at * $reactance + 1) < 1e-9}] \
        [expr {abs(($up_b - $down_b) / (2 * $delta) / $lossless_slope - 1) < 1e-6}] \
        [expr {abs(($up_g - $down_g) / (2 * $delta) / $tilt - 1) < 1e-6}] \
        [expr {$resistance > 0 && $added > 0}]
} -result {1 1 1 1}

test second-response-spiral-flat {a conductance that does not fall with frequency is refused} -body {
    catch {second_response::spiral_loss 39.56 0.0 1.55e9} message
    string match {*does not fall with frequency*} $message
} -result 1

test second-response-spiral-steep {a tilt past what a resistance up to X/4 gives is refused} -body {
    set most [second_response::series_fall 39.56 [expr {39.56 / 4}] 1.55e9]
    set inside [catch {second_response::spiral_loss 39.56 [expr {-0.999 * $most}] 1.55e9}]
    set past [catch {second_response::spiral_loss 39.56 [expr {-1.001 * $most}] 1.55e9} message]
    list $inside $past [string match {*falls faster*} $message]
} -result {0 1 1}

# The filter and the ideal filter, as make views built the filter

set sizing [tauvane::size::run second_response {-f0 1.55e9 -bw 0.05}]
set build [file join $root build]

test second-response-ideal-resonator {a lossy ideal resonator keeps the sizing's resonance within 0.05 % and its b_X within 0.5 % at X} -body {
    set losses [dict create end {q 140.0 tilt -4.1e-12} middle {q 140.0 tilt -4.1e-12}]
    set deck [second_response::ideal_deck $sizing $losses]
    set lines [regexp -all -inline -line {^(?:Ra1|La1|Rb1|Lb1|K1|Ctank1|Cbal1|Rloss1) .*$} $deck]
    set load [dict get $sizing ideal end load]
    set folder [file join [file dirname [scratch]] ideal_resonator]
    set output [ladder_peer::simulate $folder resonator [join [list "* One lossy resonator of the ideal filter at X" \
        {*}$lines "Cload x1 0 $load" "Vground g 0 0" "Iac g x1 dc 0 ac 1" \
        {*}[second_response::measure_lines x1 g 1.55e9]] \n]]
    set loss [second_response::resonator_loss $output]
    set slope [expr {$pi * [dict get $loss frequency] * [bench_reading::figure $output resonance_slope]}]
    list [llength $lines] [expr {abs([dict get $loss frequency] / 1.55e9 - 1) < 5e-4}] \
        [expr {abs($slope / [dict get $sizing ideal end b_x] - 1) < 5e-3}]
} -result {8 1 1}

test second-response-filter {the schematic agrees with the ideal filter in f0 and bandwidth} -body {
    set result [second_response::run [file join [file dirname [scratch]] filter] $build $sizing]
    second_response::verdict [dict get $result rows]
} -result {PASS second response}

test second-response-filter-c12-high {the schematic with C12 10 % high fails on the bandwidth} -body {
    set result [second_response::run [file join [file dirname [scratch]] c12_high] $build $sizing {{XCC* 2 1.1}}]
    second_response::verdict [dict get $result rows]
} -result {FAIL second response: bw outside the limit}

test second-response-filter-c12-doubled {the schematic with C12 doubled, as the planted fault draws it, fails on the bandwidth alone} -body {
    set result [second_response::run [file join [file dirname [scratch]] c12_doubled] $build $sizing {{XCC* 2 2.0}}]
    second_response::verdict [dict get $result rows]
} -result {FAIL second response: bw outside the limit}

test second-response-filter-fixed-high {the schematic with its fixed MIMs 3 % high fails on f0} -body {
    set result [second_response::run [file join [file dirname [scratch]] fixed_high] $build $sizing {{XCF* 6 1.03}}]
    string match {*FAIL second response: f0 outside the limit*} [second_response::verdict [dict get $result rows]]
} -result 1

test second-response-filter-no-cells {a build without the filter's cells is refused} -body {
    set empty [scratch]
    file mkdir [file join $empty spice]
    file copy [file join $build spice filt.spice] [file join $empty spice filt.spice]
    catch {second_response::run [file join [file dirname $empty] no_cells] $empty $sizing} message
    string match {second_response: no *inductor3.spice; run make views first} $message
} -result 1

test second-response-options {--scale gives its changes in order} -body {
    second_response::options {--scale XCC* 2 1.1 --scale XCF* 6 1.03}
} -result {{XCC* 2 1.1} {XCF* 6 1.03}}

set refused {
    unknown    {--stray}              {unknown option '--stray' (known: --scale PATTERN COUNT FACTOR)}
    short      {--scale XCC* 2}       {--scale needs a pattern of MIM names, a count and a factor}
    count      {--scale XCC* two 1.1} {--scale needs a count of at least 1, not 'two'}
    no-count   {--scale XCC* 0 1.1}   {--scale needs a count of at least 1, not '0'}
    factor     {--scale XCC* 2 1.1x}  {--scale needs a positive factor, not '1.1x'}
    no-factor  {--scale XCC* 2 0}     {--scale needs a positive factor, not '0'}
}

foreach {name arguments message} $refused {
    test second-response-options-$name "the options $arguments are refused" -body {
        catch {second_response::options $arguments} result
        set result
    } -result $message
}

cleanupTests
