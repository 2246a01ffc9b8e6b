# Tests of tauvane::size

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches resonator.tcl]
source [file join $root benches reference_check.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Option errors

set errors {
    zero-f0          {-f0 0}        {*option -f0 must be a positive frequency in Hz, not '0'*}
    high-f0          {-f0 10e9}     {*the sizing cannot reach -f0 10e9 and -bw 0.05:*}
    zero-bw          {-bw 0}        {*option -bw must be a positive fractional bandwidth, not '0'*}
    wide-bw          {-bw 0.5}      {*option -bw must lie from 0.005 to 0.2, where the narrow-band inverters hold, not 0.5*}
    narrow-bw        {-bw 0.004}    {*option -bw must lie from 0.005 to 0.2*}
    hex-f0           {-f0 0x10}     {*option -f0 must be a plain decimal number, not '0x10'*}
    signed-f0        {-f0 -1.55e9}  {*option -f0 must be a plain decimal number, not '-1.55e9'*}
    infinite-f0      {-f0 Inf}      {*option -f0 must be a plain decimal number, not 'Inf'*}
    huge-f0          {-f0 1e400}    {*option -f0 must be a finite number, not '1e400'*}
    word-bw          {-bw five}     {*option -bw must be a plain decimal number, not 'five'*}
    unknown-option   {-q 3}         {*unknown option -q*}
    lone-option      {-f0}          {*options come in pairs*}
}

foreach {name options pattern} $errors {
    test size-error-$name "size refuses $options" -body {
        set failed [catch {tauvane::size bpf3 {*}$options} message]
        list $failed [string match $pattern $message]
    } -result {1 1}
}

test size-error-design {only bpf3 is sized} -body {
    set failed [catch {tauvane::size nokit_filter} message]
    list $failed [string match {*the only design is bpf3, not 'nokit_filter'*} $message]
} -result {1 1}

# Prototype: the values of the usual tables of Chebyshev prototypes

test size-chebyshev-third {0.1 dB, third order} -body {
    lmap value [tauvane::size::chebyshev 3 0.1] {format %.4f $value}
} -result {1.0000 1.0316 1.1474 1.0316 1.0000}

test size-chebyshev-second {0.1 dB, second order, with its unequal load} -body {
    lmap value [tauvane::size::chebyshev 2 0.1] {format %.4f $value}
} -result {1.0000 0.8431 0.6220 1.3554}

test size-chebyshev-ripple {0.5 dB, third order} -body {
    lmap value [tauvane::size::chebyshev 3 0.5] {format %.4f $value}
} -result {1.0000 1.5963 1.0967 1.5963 1.0000}

# Cohn's sum: 4.343 (1.0316 + 1.1474 + 1.0316) / (0.05 * 3) = 92.96
test size-unloaded-q {the unloaded Q for 3 dB of loss at 5 %} -body {
    format %.2f [tauvane::size::unloaded_q [tauvane::size::chebyshev 3 0.1] 0.05 3]
} -result 92.96

# Inverters for b = 0.1 S at 1 GHz and 5 %, worked on paper from
# J01 = sqrt(0.02 * 0.1 * 0.05 / 1.0316) = 9.8457 mS, C01 = J01 / (w0
# sqrt(1 - (J01 / 0.02)^2)) = 1.8002 pF, C12 = 0.05 * 0.1 / sqrt(1.0316 *
# 1.1474) / w0 = 0.73144 pF
test size-inverters {C01 and C12 of a given slope} -body {
    set result [tauvane::size::inverters 1e9 0.05 [tauvane::size::chebyshev 3 0.1] 0.1 0.1]
    list [format %.4f [expr {[dict get $result J01] * 1e3}]] \
        [format %.4f [expr {[dict get $result C01] * 1e12}]] \
        [format %.5f [expr {[dict get $result C12] * 1e12}]]
} -result {9.8457 1.8002 0.73144}

# The ideal resonator: with equal loads the admittance at X is the inverse
# of Zd/4 + Zc/2, and the susceptance slope of a lone tank is 4 w0 C

test size-ideal-quarter {Z_X of an ideal resonator is Zd/4 + Zc/2} -body {
    set inductance 4e-9
    set coupling 0.7
    set load 0.5e-12
    set capacitance 2e-12
    set frequency 1.6e9
    set omega [expr {2 * 3.141592653589793 * $frequency}]
    set common [expr {$inductance / (2 * (1 + $coupling)) * (1 - $coupling)}]

    # Zd = 1 / (j Bd) and Zc = 1 / (j Bc), so 1 / (Zd/4 + Zc/2) is
    # j / (1/(4 Bd) + 1/(2 Bc))
    set differential [expr {$omega * $capacitance + 0.5 * $omega * $load - 1.0 / ($omega * $inductance)}]
    set node [expr {$omega * $load - 1.0 / ($omega * $common)}]
    set expected [expr {1.0 / (0.25 / $differential + 0.5 / $node)}]
    set admittance [tauvane::size::input_admittance \
        [list tauvane::size::ideal_resonator $inductance $coupling $load $load $capacitance] $frequency]
    format %.6f [expr {[lindex $admittance 1] / $expected}]
} -result 1.000000

test size-ideal-slope {b_X of a lone tank is 4 w0 C} -body {
    set inductance 4e-9
    set f0 1.55e9
    set omega [expr {2 * 3.141592653589793 * $f0}]
    set capacitance [expr {1.0 / ($omega ** 2 * $inductance)}]
    set resonance [tauvane::size::resonance \
        [list tauvane::size::ideal_resonator $inductance 0.7 0.0 0.0 $capacitance] $f0]
    list [format %.5f [expr {[dict get $resonance frequency] / $f0}]] \
        [format %.4f [expr {[dict get $resonance slope] / (4 * $omega * $capacitance)}]]
} -result {1.00000 1.0000}

# The sizing at 1.55 GHz and 5 %, once for the tests below
set sizing [tauvane::size::bpf3 1.55e9 0.05]

test size-idd {the largest supply current over the nine points, each at its 0 dB code, is at most 5.4 mA} -body {
    set idd [dict get $sizing idd]
    puts "largest supply current: [format %.3f [expr {[dict get $idd current] * 1e3}]] mA at [join [dict get $idd point] { and }] C, Q code [dict get $idd code]"
    tauvane::size::current_holds [dict get $idd current]
} -result 1

test size-idd-largest {the sizing's supply current is the largest of its nine points} -body {
    set idd [dict get $sizing idd]
    set currents [lmap point [dict get $sizing points] {dict get $idd points $point current}]
    list [llength $currents] [expr {[dict get $idd current] == [tcl::mathfunc::max {*}$currents]}] \
        [expr {[dict get $idd points [dict get $idd point] current] == [dict get $idd current]}]
} -result {9 1 1}

test size-idd-codes {at every point the 0 dB code peaks at or below 0 dB and the code above it over 0 dB} -body {
    set result {}
    foreach point [dict get $sizing points] {
        set values [dict get $sizing idd points $point]
        set code [dict get $values code]
        lappend result [expr {[dict get $values peak] <= 0}] \
            [expr {$code == 31 || [dict get $values peaks [expr {$code + 1}] peak] > 0}]
    }
    lsort -unique $result
} -result 1

test size-idd-parts {each point's current is three tails at its code, the reference's four branches and the taps' gate current} -body {
    set plan [dict get $sizing mirror]
    set result {}
    foreach point [dict get $sizing points] {
        set values [dict get $sizing idd points $point]
        set tails [expr {3 * ([dict get $plan base] + [dict get $values code]) * [dict get $plan unit_current $point]}]
        set reference [expr {4 * [dict get $sizing references loop current $point]}]
        set leakage [expr {3 * [dict get $sizing decoupling_figures points $point leakage]}]
        lappend result [expr {abs([dict get $values current] / ($tails + $reference + $leakage) - 1) < 1e-12}]
    }
    list [dict get $sizing reference] [lsort -unique $result]
} -result {loop 1}

foreach {name current holds} {
    under 5.3999e-3 1
    at    5.4e-3    1
    past  5.4001e-3 0
} {
    test size-idd-bound-$name "the 5.4 mA aim, $name" -body {
        tauvane::size::current_holds $current
    } -result $holds
}

foreach {name current} {empty {} word five nan NaN infinite Inf} {
    test size-idd-bound-$name "a supply current that is $name fails" -body {
        list [catch {tauvane::size::current_holds $current} message] \
            [string match {*is not a number of A*} $message]
    } -result {1 1}
}

test size-idd-largest-order {the largest current and its point, of unequal values in both orders} -body {
    set points {{ff 80} {tt 80}}
    list [tauvane::size::largest_current $points {{ff 80} 5.6e-3 {tt 80} 5.5e-3}] \
        [tauvane::size::largest_current $points {{ff 80} 5.5e-3 {tt 80} 5.6e-3}] \
        [tauvane::size::largest_current [lreverse $points] {{ff 80} 5.6e-3 {tt 80} 5.5e-3}]
} -result {{5.6e-3 {ff 80}} {5.6e-3 {tt 80}} {5.6e-3 {ff 80}}}

test size-idd-missing {a point without a supply current fails} -body {
    list [catch {tauvane::size::largest_current {{ff 80} {tt 80}} {{ff 80} 5.6e-3}} message] $message
} -result {1 {tauvane::size::largest_current: no supply current at tt and 80 C}}

test size-idd-garbled {a supply current that is no number fails} -body {
    list [catch {tauvane::size::largest_current {{ff 80} {tt 80}} {{ff 80} 5.6e-3 {tt 80} 5.6mA}} message] $message
} -result {1 {tauvane::size::largest_current: the supply current at tt and 80 C is '5.6mA', not a positive number}}

# The chain of the sizing's ideal resonators, lossless, must give the
# prototype: 0 dB at its peaks and 0.1 dB of ripple between them
test size-filter-lossless {the chain of lossless ideal resonators peaks at 0 dB with 0.1 dB of ripple} -body {
    set ideal [tauvane::size::ideal 1.55e9 0.05 4.062e-9 0.7249]
    foreach position {end middle} {
        set resonator [dict get $ideal $position]
        set commands($position) [list tauvane::size::ideal_resonator [dict get $ideal L_diff] [dict get $ideal k] \
            0.0 [dict get $resonator C_bal] [dict get $resonator C_tank]]
    }
    set chain [list $commands(end) $commands(middle) $ideal 1.0 50.0]
    set peak [tauvane::size::filter_peak {*}$chain 1.55e9]
    set least 0.0
    for {set frequency 1.52e9} {$frequency <= 1.58e9} {set frequency [expr {$frequency + 1e6}]} {
        set least [expr {min($least, [tauvane::size::filter_gain {*}$chain $frequency])}]
    }
    list [format %.4f [expr {abs([dict get $peak peak])}]] [format %.2f $least]
} -result {0.0000 -0.10}

test size-filter-edge {a chain whose S21 is highest at the edge of the window fails} -body {
    set ideal [tauvane::size::ideal 1.55e9 0.05 4.062e-9 0.7249]
    foreach position {end middle} {
        set resonator [dict get $ideal $position]
        set commands($position) [list tauvane::size::ideal_resonator [dict get $ideal L_diff] [dict get $ideal k] \
            0.0 [dict get $resonator C_bal] [dict get $resonator C_tank]]
    }
    set failed [catch {tauvane::size::filter_peak $commands(end) $commands(middle) $ideal 1.0 50.0 1.3e9} message]
    list $failed [string match {the filter's S21 is highest at the edge of the window, 1.43e+09 Hz} $message]
} -result {1 1}

# One pass from 0.6 V leaves the pair's source tens of mV from where it
# settles
test size-pair-at-unsettled {a pair at a current whose source has not settled in its passes fails} -body {
    set saved $tauvane::size::body
    dict set tauvane::size::body passes 1
    set failed [catch {tauvane::size::pair_at ff -40 [dict get $sizing pair] 0.45e-3} message]
    set tauvane::size::body $saved
    list $failed [string match {the pair's source at ff and -40 C and 0.00045 A did not settle in 1 passes (last change *} $message]
} -result {1 1}

# The code search on a made-up peak that rises by 1 dB a code and crosses
# 0 dB at a given code, in place of the filter's
proc made_up_search {first crossing {fall {}}} {
    rename tauvane::size::code_peak saved_code_peak
    proc tauvane::size::code_peak {filter point code} [string map [list @CROSSING@ $crossing @FALL@ [list $fall]] {
        set peak [expr {$code - @CROSSING@}]
        if {@FALL@ ne "" && $code >= @FALL@} {
            set peak [expr {-1.0 - $code}]
        }
        dict create peak $peak frequency 1.55e9
    }]
    set failed [catch {tauvane::size::zero_db_code {} {ff 80} $first} result]
    rename tauvane::size::code_peak {}
    rename saved_code_peak tauvane::size::code_peak
    if {$failed} {
        return [list error $result]
    }
    return [dict get $result code]
}

foreach {name first crossing code} {
    up      5   12.5 12
    down    20  12.5 12
    exact   5   12   12
    top     5   40.5 31
    first   12  12.5 12
} {
    test size-idd-search-$name "the 0 dB code from code $first with the peak crossing 0 dB at $crossing" -body {
        made_up_search $first $crossing
    } -result $code
}

test size-idd-search-none {a peak over 0 dB at code 0 fails} -body {
    made_up_search 5 -0.5
} -result {error {no Q code gives a peak S21 of 0 dB or less at ff and 80 C: code 0 gives +0.500 dB}}

test size-idd-search-falls {a peak that falls as the code rises fails} -body {
    made_up_search 5 12.5 9
} -result {error {the filter's peak S21 at ff and 80 C does not rise from Q code 8 to 9: -4.500 and -10.000 dB}}

test size-q-range-bottom {three Q codes to spare at the bottom after 3 sigma} -body {
    expr {[dict get $sizing mirror margin_low] >= 3}
} -result 1

test size-q-range-top {three Q codes to spare at the top after 3 sigma} -body {
    expr {[dict get $sizing mirror margin_high] >= 3}
} -result 1

test size-bank-covers {the f0 bank covers every point with a code to spare at both ends} -body {
    set layout [dict get $sizing layout]
    list [expr {[dict get $layout low] >= 1}] [expr {[dict get $layout high] <= 14}]
} -result {1 1}

test size-bank-steps {every step of the f0 bank is under 1 % of f0} -body {
    expr {[dict get $sizing worst_step] < 1.0}
} -result 1

test size-common-mode {the common-mode resonance lies above 3.5 f0} -body {
    expr {[dict get $sizing common ratio] > 3.5}
} -result 1

# With 0.07 nH of rail the lowest resonance is the rail against the tap's
# decoupling, and the spiral's halves give the higher one
test size-common-mode-spiral {the common-mode resonance of the spiral's halves lies above 3.5 f0} -body {
    expr {[dict get $sizing common spiral ratio] > 3.5}
} -result 1

test size-common-mode-crossings {the worst case of 0.07 nH has the rail's resonance near f0 and the spiral's above 3.5 f0} -body {
    set ratios [lmap frequency [dict get $sizing common crossings] {expr {$frequency / 1.55e9}}]
    list [llength $ratios] [expr {[lindex $ratios 0] < 1.2}] [expr {[lindex $ratios 1] > 3.5}] \
        [lindex [dict get $sizing common where] end]
} -result {2 1 1 0.07e-9}

# Without decoupling and with 0.5 nH of rail the study finds the resonance
# near 3.27 GHz
test size-common-mode-no-decoupling {with no decoupling and 0.5 nH the resonance falls under 3.5 f0} -body {
    set found [tauvane::size::common_figures $sizing {tt 27} end 0 0.5e-9 {}]
    list [llength $found] [expr {[lindex $found 0] / 1.55e9 < 3.5}] [expr {abs([lindex $found 0] / 3.27e9 - 1) < 0.1}]
} -result {1 1 1}

test size-extreme-order {the least and the greatest of unequal values, in both orders} -body {
    list [tauvane::size::extreme least {{2.0 a} {1.0 b}}] [tauvane::size::extreme least {{1.0 b} {2.0 a}}] \
        [tauvane::size::extreme greatest {{2.0 a} {1.0 b}}] [tauvane::size::extreme greatest {{1.0 b} {2.0 a}}]
} -result {{1.0 b} {1.0 b} {2.0 a} {2.0 a}}

test size-extreme-empty {no values is an error} -body {
    list [catch {tauvane::size::extreme least {}} message] $message
} -result {1 {tauvane::size::extreme: no values}}

# Tap decoupling

test size-decoupling-keys {the decoupling dict has the keys that the filter's schematic reads} -body {
    set decoupling [dict get $sizing decoupling]
    list [dict keys $decoupling] [dict keys [dict get $decoupling mos]] [dict keys [dict get $decoupling mim]]
} -result {{mos mim capacitance resistance area_um2} {w l ng} {w l count}}

test size-decoupling-fingers {the MOS capacitor is one device of 10 um fingers at L = 1 um} -body {
    set mos [dict get $sizing decoupling mos]
    list [expr {[dict get $mos w] == 10 * [dict get $mos ng]}] [dict get $mos l] [string is integer -strict [dict get $mos ng]]
} -result {1 1 1}

test size-decoupling-least {the least capacitance over the points holds 100 pF, and is the least} -body {
    set decoupling [dict get $sizing decoupling]
    set values [lmap point [dict get $sizing points] {dict get $sizing decoupling_figures points $point capacitance}]
    list [expr {[dict get $decoupling capacitance] >= 100e-12}] \
        [expr {[dict get $decoupling capacitance] == [tcl::mathfunc::min {*}$values]}] \
        [expr {[dict get $decoupling resistance] == [tcl::mathfunc::max \
            {*}[lmap point [dict get $sizing points] {dict get $sizing decoupling_figures points $point resistance}]]}]
} -result {1 1 1}

# One size step less on the MIMs' side of the same array misses 100 pF
test size-decoupling-smallest {the MIMs' side is the least on the generator's step that holds 100 pF} -body {
    set layout [dict get $sizing decoupling_figures layout]
    set smaller [tauvane::size::decoupling_layout [dict get $layout columns] [dict get $layout rows] \
        [expr {[dict get $layout side] - 0.01}]]
    list [expr {[tauvane::size::decoupling_least $layout [dict get $sizing points] 1.55e9] >= 100e-12}] \
        [expr {[tauvane::size::decoupling_least $smaller [dict get $sizing points] 1.55e9] < 100e-12}]
} -result {1 1}

test size-decoupling-least-order {the least capacitance does not depend on the order of the points} -body {
    set layout [dict get $sizing decoupling_figures layout]
    set points [dict get $sizing points]
    expr {[tauvane::size::decoupling_least $layout $points 1.55e9] == [tauvane::size::decoupling_least $layout [lreverse $points] 1.55e9]}
} -result 1

# Magic's cap_cmim generator clips a side to 2 to 30 um; the kit's rules
# allow 5625 um2 for one MIM and its PCell 8 pF
test size-decoupling-mim-limits {the MIMs keep the kit's limits and the generator's step} -body {
    set mim [dict get $sizing decoupling mim]
    set side [dict get $mim w]
    list [expr {$side == [dict get $mim l]}] [expr {$side <= 30}] [expr {$side >= 2}] \
        [expr {$side * $side <= 5625}] [expr {abs($side * 100 - round($side * 100)) < 1e-6}] \
        [expr {1.1 * 1.5e-15 * $side * $side < 8e-12}] [string is integer -strict [dict get $mim count]]
} -result {1 1 1 1 1 1 1}

test size-decoupling-area {the area is the footprint of the MIM array with the ring} -body {
    set layout [dict get $sizing decoupling_figures layout]
    set side [dict get $layout side]
    set pitch [expr {$side + 1.2 + 0.6}]
    set width [expr {[dict get $layout columns] * $pitch - 0.6 + 3.4}]
    set height [expr {[dict get $layout rows] * $pitch - 0.6 + 3.4}]
    list [expr {abs([dict get $sizing decoupling area_um2] - $width * $height) < 1e-6}] \
        [expr {[dict get $layout fingers] == [dict get $layout per_row] * [dict get $layout finger_rows]}] \
        [expr {[dict get $layout per_row] * 1.38 + 0.3 <= $width - 3.4}] \
        [expr {[dict get $layout finger_rows] * 10.74 <= $height - 3.4}]
} -result {1 1 1 1}

test size-decoupling-gate-current {the largest supply current counts the three taps' gate current at its point} -body {
    set leakage [dict get $sizing decoupling_figures points [dict get $sizing idd point] leakage]
    list [expr {[dict get $sizing idd leakage] == 3 * $leakage}] [expr {$leakage > 0 && $leakage < 30e-6}]
} -result {1 1}

# The table's figures, read from a small table in round numbers: per finger
# 0.12 pF, 1 ohm, 5 nA and 3 mS; 1.5 fF/um2 and 40 aF/um from 10 and 30 um
# squares given in either order. The channel adds 1 / (12 x 3 mS) = 27.778
# ohm and the gate 7 ohm x 10 / 12 = 5.8333 ohm to each finger.

proc table_case {folder body} {
    global root
    set tauvane::tables::folder [file join $root tests cases decoupling $folder]
    set failed [catch {uplevel 1 $body} result options]
    set tauvane::tables::folder ""
    return -options $options $result
}

test size-decoupling-table {the devices' figures from a small table} -body {
    table_case good {
        set devices [tauvane::size::decoupling_devices tt 27]
        set finger [dict get $devices finger]
        set mim [dict get $devices mim]
        list [format %.4g [dict get $finger c]] [format %.4g [dict get $finger r]] [format %.4g [dict get $finger leakage]] \
            [format %.4g [dict get $finger channel]] [format %.5g [dict get $mim area]] [format %.5g [dict get $mim edge]] \
            [dict get $mim r]
    }
} -result {1.2e-13 1 5e-09 0.003 1.5e-15 4e-17 0.055}

test size-decoupling-distributed {the channel and the gate add a twelfth of their resistance end to end} -body {
    table_case good {
        set extra [tauvane::size::finger_distributed [dict get [tauvane::size::decoupling_devices tt 27] finger]]
        list [format %.3f [dict get $extra channel]] [format %.4f [dict get $extra gate]]
    }
} -result {27.778 5.8333}

# 64 fingers of the small table under one MIM of 10 um: 7.68 pF in series
# with (1 + 27.778 + 5.8333) / 64 = 0.54080 ohm, beside 151.6 fF and 55 mohm.
# At 1.55 GHz the branches' admittances add to 3.0206 + j76.149 mS, which is
# 0.52008 ohm in series with 7.8314 pF.
test size-decoupling-values {the decoupling's branches at a point from a small table} -body {
    table_case good {
        set layout [dict create fingers 64 count 1 side 10]
        set values [tauvane::size::decoupling_values $layout tt 27 1.55e9]
        lassign [dict get $values branches mos] mos_r mos_c
        lassign [dict get $values branches mim] mim_r mim_c
        list [format %.5f $mos_r] [format %.4g $mos_c] [format %.4g $mim_r] [format %.4g $mim_c] \
            [format %.4g [dict get $values leakage]] [format %.5g [dict get $values capacitance]] \
            [format %.5f [dict get $values resistance]]
    }
} -result {0.54080 7.68e-12 0.055 1.516e-13 3.2e-07 7.8314e-12 0.52008}

foreach {name folder pattern} {
    garbled      garbled      {*line 3 has c_f '12p', which is no number*}
    long-fingers long_fingers {*holds a MOS capacitor of l 0.5 um, not 1 um*}
    one-side     one_side     {*holds 1 sides of cap_cmim at tt and 27 C, not two*}
    missing-mim  missing_mim  {*no table file at*decoupling_mim.tsv*}
    no-point     good         {*has no temperature '80' at corner tt (it has 27)*}
} {
    test size-decoupling-table-$name "a table that is $name fails" -body {
        set temperature [expr {$name eq "no-point" ? 80 : 27}]
        table_case $folder {
            list [catch {tauvane::size::decoupling_devices tt $temperature} message] [string match $pattern $message]
        }
    } -result {1 1}
}

# The decoupling as sized, in ngspice at ss and 80 C: the kit's MOS device
# and the MIMs side by side at f0, against the sizing's capacitance within
# 1 % and its resistance of the kit's model within 5 %

proc decoupling_run {folder} {
    global sizing
    set decoupling [dict get $sizing decoupling]
    set mos [dict get $decoupling mos]
    set mim [dict get $decoupling mim]
    set lines [list "* tap decoupling at ss and 80 C" {*}[reference_check::header ss 80] \
        "V1 tap 0 dc 1.2 ac 1" \
        "XM1 0 tap 0 0 sg13_lv_nmos w=[dict get $mos w]u l=[dict get $mos l]u ng=[dict get $mos ng]"]
    for {set k 0} {$k < [dict get $mim count]} {incr k} {
        lappend lines "XC$k tap 0 cap_cmim w=[dict get $mim w]u l=[dict get $mim l]u"
    }
    lappend lines ".control" "set num_threads=1" "option numdgt=9" "ac lin 1 1.55e9 1.55e9" \
        "let z = -1 / i(v1)" "let c_f = -1 / (2 * pi * real(frequency) * imag(z))" "let r_ohm = real(z)" \
        "print c_f r_ohm" ".endc" ".end"
    set output [reference_check::run_deck $folder decoupling [join $lines \n]]
    return [list [bench_reading::figure $output c_f] [bench_reading::figure $output r_ohm]]
}

test size-decoupling-ngspice {the sized decoupling agrees with ngspice at ss and 80 C} -body {
    lassign [decoupling_run [file join $scratch_root decoupling]] capacitance resistance
    set values [dict get $sizing decoupling_figures points {ss 80}]
    puts [format "decoupling at ss and 80 C: sizing %.3f pF and %.5f ohm of the kit model, ngspice %.3f pF and %.5f ohm" \
        [expr {[dict get $values capacitance] * 1e12}] [dict get $values model_resistance] \
        [expr {$capacitance * 1e12}] $resistance]
    list [bench_reading::within $capacitance [dict get $values capacitance] 1 capacitance] \
        [bench_reading::within $resistance [dict get $values model_resistance] 5 resistance]
} -result {1 1}

foreach {name measured pass} {
    inside-above 1.0099 1
    past-above   1.0101 0
    inside-below 0.9901 1
    past-below   0.9899 0
    doubled      2.0    0
    halved       0.5    0
} {
    test size-decoupling-limit-$name "the 1 % limit of the capacitance, $name" -body {
        bench_reading::within $measured 1.0 1 capacitance
    } -result $pass
}

test size-decoupling-garbled {a capacitance that is no number fails} -body {
    list [catch {bench_reading::within nan 1.0 1 capacitance} message] $message
} -result {1 {the measured capacitance 'nan' is no number}}

test size-mirror-units {the base and the code's 31 units fit the mirror's 128} -body {
    set plan [dict get $sizing mirror]
    list [expr {[dict get $plan base] >= 0}] [expr {[dict get $plan total_units] <= 128}]
} -result {1 1}

# The mirror's units at their own finger width

proc diode_width {} {
    set mirror [tauvane::size::defaults $tauvane::mirror::spec]
    return [expr {[dict get $mirror refw] * [dict get $mirror reffingers]}]
}

test size-mirror-own-fingers {at every point the branches' current per um is the tables' at one finger of the unit width} -body {
    set plan [dict get $sizing mirror]
    set unit [dict get $plan unit_w]
    set current [dict get $sizing references [dict get $sizing reference] current]
    set result {}
    foreach point [dict get $sizing points] {
        set vgs [dict get [tauvane::tables::at {*}$point 0.5 diode id [expr {[dict get $current $point] / [diode_width]}]] vgs]
        set per_um [dict get [tauvane::tables::at {*}$point 0.5 0.6 vgs $vgs 0 $unit] id]
        lappend result [expr {abs([dict get $plan codes $point per_um] / $per_um - 1) < 1e-9}] \
            [expr {abs([dict get $plan unit_current $point] / ($per_um * $unit) - 1) < 1e-9}]
    }
    lsort -unique $result
} -result 1

# A 6.3 um finger carries 9 to 20 % more current per um than a 4 um one,
# so the unit read at its own fingers is narrower than the first pass's
test size-mirror-first-pass {the first pass reads the branches at the tables' 4 um fingers and gives a wider unit} -body {
    set plan [dict get $sizing mirror]
    set kind [dict get $sizing reference]
    set first [dict get [tauvane::size::tail_widths $kind [dict get $sizing references] [dict get $sizing rows] \
        [dict get $sizing points] [diode_width] {}] unit]
    set result [list [expr {$first == [lindex [dict get $plan passes] 0]}] [expr {[dict get $plan unit_w] < $first - 0.3}]]
    foreach point [dict get $sizing points] {
        set codes [dict get $plan codes $point]
        lappend result [expr {[dict get $codes per_um] > 1.05 * [dict get $codes narrow_per_um]}]
    }
    lsort -unique $result
} -result 1

test size-mirror-settled {the unit's last pass moves it by less than 1 nm and the drawn unit is the last pass's on the grid} -body {
    set plan [dict get $sizing mirror]
    set passes [dict get $plan passes]
    list [llength $passes] [expr {abs([lindex $passes end] - [lindex $passes end-1]) < 1e-3}] \
        [expr {[dict get $plan unit_w] >= [lindex $passes end] && [dict get $plan unit_w] < [lindex $passes end] + 0.005}]
} -result {8 1 1}

# In two passes the second still moves the unit by 0.7 um
test size-mirror-unsettled {a unit that has not settled in its passes stops the sizing} -body {
    set saved $tauvane::size::tail
    dict set tauvane::size::tail passes 2
    set failed [catch {tauvane::size::mirror_plan [dict get $sizing reference] [dict get $sizing references] \
        [dict get $sizing rows] [dict get $sizing points] [diode_width]} message]
    set tauvane::size::tail $saved
    list $failed [string match {the Q mirror's unit did not settle in 2 passes (last change *um)} $message]
} -result {1 1}

# The sources above the bulk

test size-pair-source {the pair's source sits at the supply less its vgs at every point, within 1 mV} -body {
    set pair [dict get $sizing pair]
    set width [expr {[dict get $pair w] * [dict get $pair fingers]}]
    set result {}
    foreach point [dict get $sizing points] {
        set row [dict get $sizing rows $point]
        foreach which {cancel needed} {
            set vsb [dict get $row ${which}_vsb]
            set vgs [dict get [tauvane::tables::at {*}$point [dict get $pair l] diode id \
                [expr {[dict get $row $which] / $width}] $vsb] vgs]
            lappend result [expr {abs(1.2 - $vgs - $vsb) < 1e-3}]
        }
    }
    lsort -unique $result
} -result 1

# One pass from 0.6 V leaves the source tens of mV from where it settles
test size-pair-unsettled {a pair whose source has not settled in its passes stops the sizing} -body {
    set saved $tauvane::size::body
    dict set tauvane::size::body passes 1
    set pair [dict get $sizing pair]
    set row [dict get $sizing rows {ff -40}]
    set state [tauvane::size::point_state [dict create model [dict get $sizing model] pair_options $pair] \
        [dict get $sizing positions] end ff -40 [dict get $sizing side] [dict get $sizing layout fixed end] [dict get $row code]]
    dict set state pair [tauvane::size::pair_device ff -40 $pair [dict get $row cancel] [dict get $row cancel_vsb]]
    set failed [catch {tauvane::size::pair_solution $state ff -40 1.55e9 0.0} message]
    set tauvane::size::body $saved
    list $failed [string match {the pair's source at ff and -40 C did not settle in 1 passes (last change *} $message]
} -result {1 1}

test size-loop-source {the loop's rppd lifts the wide device's source by 59 to 102 mV over the points} -body {
    set references [dict get $sizing references]
    set lifts [lmap point [dict get $sizing points] {expr {[dict get $references loop current $point] \
        * [tauvane::size::rppd_value {*}$point [dict get $references loop length]]}}]
    list [format %.3f [tcl::mathfunc::min {*}$lifts]] [format %.3f [tcl::mathfunc::max {*}$lifts]]
} -result {0.059 0.102}

# With a 4 kohm rppd the search stops at 50 uA, where the source reaches
# the table's top of 0.2 V, and with 10 ohm no current up to 1 mA balances
test size-loop-search {the loop's search keeps the wide device's source within the table} -body {
    set width [expr {4.0 * 6}]
    set current [tauvane::size::loop_current tt 27 $width 4 4000.0 0.0]
    list [expr {$current * 4000.0 <= 0.2}] [catch {tauvane::size::loop_current tt 27 $width 4 10.0 0.0} message] \
        [string match {no current from 1e-06 to 0.001 A solves*} $message]
} -result {1 1 1}

test size-report {the table names every part} -body {
    set text [tauvane::size::report $sizing]
    lmap heading {{## Prototype and inverters} {## Spiral} {## f0 bank} {## Loss and the pair} \
            {## Reference and Q mirror} {## Checks}} {
        expr {[string first $heading $text] >= 0}
    }
} -result {1 1 1 1 1 1}

# The plain reference against the mirror bench, whose rppd is 1 um by
# 14.75 um into qdac's diode, at ss and 80 C: a second simulation of the
# sizing's reference current

proc bench_reference {folder} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/bpf3.toml mirror --corner ss --at temp=80 \
        --schematic --out $folder 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff sim failed: $output"
    }
    set logs [glob -nocomplain -directory $folder -join * * * run.log]
    if {[llength $logs] != 1} {
        error "expected one run.log under $folder, found [llength $logs]"
    }
    if {![regexp -line {^iref_ua = (\S+)$} [read_text [lindex $logs 0]] - value]
            || ![string is double -strict $value]} {
        error "no iref_ua in [lindex $logs 0]"
    }
    return [expr {$value * 1e-6}]
}

test size-reference-bench {the plain reference's current agrees with the mirror bench within 2 %} -body {
    set bench [bench_reference [file join $scratch_root mirror]]
    namespace eval tauvane::size {
        set mirror [defaults $tauvane::mirror::spec]
        set width [expr {[dict get $mirror refw] * [dict get $mirror reffingers]}]
        set ::sized [root [list tauvane::size::plain_balance ss 80 $width [rppd_value ss 80 14.75]] 1e-6 1e-3]
    }
    puts "reference at ss and 80 C: sizing [format %.2f [expr {$sized * 1e6}]] uA, bench [format %.2f [expr {$bench * 1e6}]] uA"
    expr {abs($sized / $bench - 1) < 0.02}
} -result 1

# The bank against its bench on the schematic at tt and 27 C: the mean
# step of its capacitance from code 0 to 15, a second simulation of the
# sizing's bank, and the generator drawing the sizing's unit

test size-bank-unit {ftrim's default unit is the sizing's} -body {
    set options [tauvane::size::defaults $tauvane::capbank::spec]
    list [expr {abs([dict get $options w] - [dict get $sizing side]) < 1e-9}] \
        [expr {abs([dict get $options l] - [dict get $sizing side]) < 1e-9}]
} -result {1 1}

proc bench_bank {folder} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/bpf3.toml capbank --corner tt --at temp=27 \
        --schematic --out $folder 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff sim failed: $output"
    }
    set logs [glob -nocomplain -directory $folder -join * * * run.log]
    if {[llength $logs] != 1} {
        error "expected one run.log under $folder, found [llength $logs]"
    }
    set text [read_text [lindex $logs 0]]
    set result {}
    foreach code {0 15} {
        if {![regexp -line "^c_code_${code}_ff = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
            error "no c_code_${code}_ff in [lindex $logs 0]"
        }
        lappend result [expr {$value * 1e-15}]
    }
    return $result
}

test size-bank-bench {the bank's mean step agrees with its bench within 5 %} -body {
    lassign [bench_bank [file join $scratch_root capbank]] lowest highest
    set bench [expr {($highest - $lowest) / 15}]
    set sized [dict get $sizing layout step]
    puts "bank step at tt and 27 C: sizing [format %.2f [expr {$sized * 1e15}]] fF, bench [format %.2f [expr {$bench * 1e15}]] fF"
    expr {abs($sized / $bench - 1) < 0.05}
} -result 1

# One resonator in ngspice against the sizing

test size-resonator-agrees {the AC run gives the sizing's resonance and b_X within 3 %} -body {
    set build [file join $root build]
    set simulated [resonator::simulate $sizing $build [file join $scratch_root resonator]]
    lassign [resonator::compare [resonator::predicted $sizing] $simulated] pass lines
    puts [join $lines \n]
    set pass
} -result 1

test size-resonator-double-slope {a factor of 2 in b_X fails the comparison} -body {
    set predicted [resonator::predicted $sizing]
    dict set predicted b_x [expr {2 * [dict get $predicted b_x]}]
    lindex [resonator::compare $predicted [resonator::predicted $sizing]] 0
} -result 0

foreach {name simulated pass} {
    inside-above {f_res 1.0299 b_x 1.0} 1
    past-above   {f_res 1.0301 b_x 1.0} 0
    inside-below {f_res 1.0 b_x 0.9701} 1
    past-below   {f_res 1.0 b_x 0.9699} 0
} {
    test size-resonator-limit-$name "the 3 % limit, $name" -body {
        lindex [resonator::compare {f_res 1.0 b_x 1.0} $simulated] 0
    } -result $pass
}

test size-resonator-garbled-figure {a figure that is no number fails} -body {
    catch {resonator::compare {f_res 1.0 b_x 1.0} {f_res nan b_x 1.0}} message
    string match {*simulated f_res is 'nan'*} $message
} -result 1

test size-resonator-missing-figure {an output without b_x fails} -body {
    catch {resonator::figures "f_res = 1.55e9\n"} message
    string match {*printed no b_x*} $message
} -result 1

test size-resonator-garbled-output {a printed figure that is no number fails} -body {
    catch {resonator::figures "f_res = 1.55e9\nb_x = failed\n"} message
    string match {*printed b_x as 'failed'*} $message
} -result 1

file delete -force $scratch_root
cleanupTests
