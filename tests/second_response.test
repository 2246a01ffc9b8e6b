# Tests of benches/second_response.tcl, the filter's schematic against the
# sizing's ideal filter

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches second_response.tcl]

# Comparison, one case just inside and one just past each limit

proc rows_for {f0 bw} {
    second_response::compare {f0 1.55e9 bw 1e8} [dict create f0 $f0 bw $bw]
}

set cases {
    f0-inside-high   1.565345e9 1e8      {PASS second response}
    f0-past-high     1.565655e9 1e8      {FAIL second response: f0 outside the limit}
    f0-past-low      1.534345e9 1e8      {FAIL second response: f0 outside the limit}
    bw-inside-low    1.55e9     0.8510e8 {PASS second response}
    bw-past-low      1.55e9     0.8490e8 {FAIL second response: bw outside the limit}
    bw-past-high     1.55e9     1.1510e8 {FAIL second response: bw outside the limit}
    both-past        1.58e9     1.2e8    {FAIL second response: f0, bw outside the limit}
}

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
    catch {second_response::value "f0_mhz = 1550\nf0_mhz = 1551\n" f0_mhz} message
    set message
} -result {ngspice printed f0_mhz 2 times}

test second-response-value-garbled {a figure that is no number is an error} -body {
    catch {second_response::value "f0_mhz = nan\n" f0_mhz} message
    set message
} -result {ngspice printed f0_mhz as 'nan', which is no number}

test second-response-code {a code that is not a whole number is an error} -body {
    set output "f0_mhz = 1550\nfbw_pct = 6\nf_code = 7\nq_code = 3.5\ns21_db = -1\n"
    catch {second_response::schematic_figures $output} message
    set message
} -result {the response bench printed q_code 3.5, which is no code}

test second-response-negative-loss {a resonator with negative conductance has no unloaded Q} -body {
    set output "resonance_hz = 1.55e9\nresonance_g = -1e-4\nresonance_slope = 5e-12\n"
    catch {second_response::unloaded_q $output} message
    string match {*is not lossy*} $message
} -result 1

# The unloaded Q of a parallel RLC, 1 kohm with 4 nH and 2.6 pF, whose Q is
# R sqrt(C/L) = 25.50 and whose resonance is 1/(2 pi sqrt(LC)) = 1.5606 GHz

test second-response-rlc {the measure gives a parallel RLC's Q and resonance within 0.5 %} -body {
    set folder [file join [scratch] rlc]
    set lines [list "* Parallel RLC for the unloaded Q" "R1 a b 1000" "L1 a b 4e-9" "C1 a b 2.6e-12" \
        "Rb b 0 1" "Iac b a dc 0 ac 1" {*}[second_response::measure_lines a b 1.55e9]]
    set output [ladder_peer::simulate $folder rlc [join $lines \n]]
    set figures [second_response::unloaded_q $output]
    set q [expr {1000 * sqrt(2.6e-12 / 4e-9)}]
    set frequency [expr {1 / (2 * 3.141592653589793 * sqrt(4e-9 * 2.6e-12))}]
    list [expr {abs([dict get $figures q] / $q - 1) < 0.005}] \
        [expr {abs([dict get $figures frequency] / $frequency - 1) < 0.005}]
} -result {1 1}

# The copy with C12 doubled

set deck [file join $root build benches response.spice]

test second-response-c12-copy {the copy's inverters C12 hold twice the capacitance within 0.5 %} -body {
    set text [bench_reading::read_text $deck]
    set doubled [second_response::c12_doubled $text]
    set result {}
    foreach name {XCC1 XCC2} {
        set ratio [expr {[mim_of $doubled $name] / [mim_of $text $name]}]
        lappend result [expr {abs($ratio - 2) < 0.01}]
    }
    set result
} -setup {
    proc mim_of {text name} {
        regexp -line "^$name \\S+ \\S+ cap_cmim w=(\\S+)u l=(\\S+)u" $text - w l
        expr {1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l)}
    }
} -result {1 1}

test second-response-c12-missing {a deck without both inverters C12 is refused} -body {
    catch {second_response::c12_doubled "XCC1 x1 x2 cap_cmim w=17.3u l=17.3u\n"} message
    set message
} -result {the response deck has 1 inverters C12, not 2}

# The filter as make views built it, and the copy with C12 doubled, which
# must fail on the bandwidth

set sizing [tauvane::size::run second_response {-f0 1.55e9 -bw 0.05}]

test second-response-filter {the schematic agrees with the ideal filter in f0 and bandwidth} -body {
    set result [second_response::run [file join [scratch] filter] $deck plain $sizing]
    second_response::verdict [dict get $result rows]
} -result {PASS second response}

test second-response-filter-c12-doubled {the copy with C12 doubled fails on the bandwidth} -body {
    set result [second_response::run [file join [scratch] doubled] $deck c12_doubled $sizing]
    second_response::verdict [dict get $result rows]
} -result {FAIL second response: bw outside the limit}

cleanupTests
