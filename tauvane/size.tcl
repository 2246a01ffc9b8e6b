# Sizing of the bandpass filter bpf3. From the centre frequency and the
# prototype's ripple bandwidth it derives the capacitive inverters and the
# tank of each resonator, and then, from the spiral's pi model and the kit's
# tables, the loss, the pair, the Q mirror with its reference, the f0 bank
# and the common-mode resonance at every corner and temperature.

namespace eval tauvane::size {
    namespace path ::tauvane::inductor
    variable pi 3.141592653589793

    # Chebyshev low-pass prototype and the ports
    variable prototype {order 3 ripple_db 0.1 z0 50.0}

    # Reachable designs: the ripple bandwidth for which the narrow-band
    # inverters hold, and the spiral's self-resonance over f0
    variable reach {least_bw 0.005 most_bw 0.2 srf_ratio 3.5}

    # Resonance search: the window around f0 and the bisection counts
    variable search {low 0.7 high 1.4 steps 60 difference 1e-4 passes 20}
}

# Numbers
#
# The filter's frequency is typed as 1.55e9, so a plain decimal with an
# optional exponent is taken. Hexadecimal, octal-looking text with a sign,
# Inf and NaN are refused, as in the generators.
proc tauvane::size::number {command option text} {
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]
            && ![regexp {^\.[0-9]+([eE][-+]?[0-9]+)?$} $text]} {
        error "$command: option $option must be a plain decimal number, not '$text'"
    }
    set mantissa [regsub {[eE].*$} $text ""]
    set exponent [expr {[regexp {[eE]([-+]?[0-9]+)$} $text - power] ? [scan $power %d] : 0}]
    set digits [tauvane::decimal $mantissa]
    set value [expr {double($digits) * 10.0 ** $exponent}]
    if {!($value < Inf)} {
        error "$command: option $option must be a finite number, not '$text'"
    }
    return $value
}

# Low-pass prototype
#
# Element values g0 to g(n+1) of a Chebyshev prototype with the given ripple
# in dB, from the usual closed forms.
proc tauvane::size::chebyshev {order ripple_db} {
    variable pi
    set beta [expr {log(1.0 / tanh($ripple_db / 17.37))}]
    set gamma [expr {sinh($beta / (2.0 * $order))}]
    set values [list 1.0]
    set previous 0
    for {set k 1} {$k <= $order} {incr k} {
        set a [expr {sin((2 * $k - 1) * $pi / (2.0 * $order))}]
        if {$k == 1} {
            set g [expr {2 * $a / $gamma}]
        } else {
            set a_before [expr {sin((2 * $k - 3) * $pi / (2.0 * $order))}]
            set b_before [expr {$gamma ** 2 + sin(($k - 1) * $pi / $order) ** 2}]
            set g [expr {4 * $a_before * $a / ($b_before * $previous)}]
        }
        lappend values $g
        set previous $g
    }
    if {$order % 2} {
        lappend values 1.0
    } else {
        lappend values [expr {1.0 / tanh($beta / 4) ** 2}]
    }
    return $values
}

# Midband loss of the bandpass filter with resonators of unloaded Q, and
# the unloaded Q that gives a loss, both by Cohn's sum over g1 to gn
proc tauvane::size::unloaded_q {g bw loss_db} {
    set sum 0.0
    foreach value [lrange $g 1 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {4.343 * $sum / ($bw * $loss_db)}]
}

# Inverters
#
# The capacitive inverters of Matthaei, Young and Jones (pp. 427-440) for
# resonators whose susceptance slopes at X are b_end and b_middle. C01 is in
# series with the 50 ohm port, which the resonator sees as a shunt C01'.
proc tauvane::size::inverters {f0 bw g b_end b_middle} {
    variable pi
    variable prototype
    set omega [expr {2 * $pi * $f0}]
    set port [expr {1.0 / [dict get $prototype z0]}]
    lassign $g g0 g1 g2
    set j01 [expr {sqrt($port * $b_end * $bw / ($g0 * $g1))}]
    set j12 [expr {$bw * sqrt($b_end * $b_middle / ($g1 * $g2))}]
    if {$j01 >= $port} {
        error "the input inverter needs J01 = [format %.4g $j01] S, at least the port's [format %.4g $port] S"
    }
    set c01 [expr {$j01 / ($omega * sqrt(1 - ($j01 / $port) ** 2))}]
    set shunt [expr {$c01 / (1 + ($omega * $c01 / $port) ** 2)}]
    return [dict create J01 $j01 J12 $j12 C01 $c01 C01_shunt $shunt C12 [expr {$j12 / $omega}]]
}

# Resonator
#
# A resonator is described by its admittances at one frequency, each
# {real imaginary}: the branch across X and Y, the node from each of X and Y
# to ground, and the loads on X and on Y. Both nodes are symmetric but for
# the loads, so the nodal matrix is [[a + x, b], [b, a + y]] with
# a = branch + node and b = -branch, and driving X alone gives
# Y_X = det / (a + y). With equal loads this is the inverse of Zd/4 + Zc/2,
# where 1/Zd = branch + node/2 and 1/Zc = node. A resonator command returns
# {branch node load_x load_y} for a frequency.
proc tauvane::size::input_admittance {resonator frequency} {
    lassign [{*}$resonator $frequency] branch node load_x load_y
    set a [complex_add $branch $node]
    set xx [complex_add $a $load_x]
    set yy [complex_add $a $load_y]
    set det [complex_subtract [complex_multiply $xx $yy] [complex_multiply $branch $branch]]
    return [complex_divide $det $yy]
}

# The resonant frequency at X, where the susceptance at X crosses zero going
# up, found by bisection in the window around f0, and the susceptance slope
# b_X = (w/2) dB/dw there
proc tauvane::size::resonance {resonator f0} {
    variable search
    dict with search {}
    set lower [expr {$low * $f0}]
    set upper [expr {$high * $f0}]
    set below [lindex [input_admittance $resonator $lower] 1]
    set above [lindex [input_admittance $resonator $upper] 1]
    if {!($below < 0 && $above > 0)} {
        error "the resonator has no resonance from [format %.4g $lower] to [format %.4g $upper] Hz"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex [input_admittance $resonator $middle] 1] < 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set frequency [expr {($lower + $upper) / 2}]
    return [dict create frequency $frequency slope [slope $resonator $frequency] \
        admittance [input_admittance $resonator $frequency]]
}

proc tauvane::size::slope {resonator frequency} {
    variable search
    set delta [expr {[dict get $search difference] * $frequency}]
    set up [lindex [input_admittance $resonator [expr {$frequency + $delta}]] 1]
    set down [lindex [input_admittance $resonator [expr {$frequency - $delta}]] 1]
    return [expr {$frequency / 2 * ($up - $down) / (2 * $delta)}]
}

# The value of a capacitance across X and Y that puts the resonance on f0,
# for a resonator command that takes it as its last argument. The
# susceptance at X at f0 rises with it, so a bisection from zero to most
# finds it; with none the resonator must still be inductive at f0.
proc tauvane::size::tune {resonator f0 most} {
    variable search
    if {[lindex [input_admittance [list {*}$resonator 0.0] $f0] 1] >= 0} {
        error "the resonator is capacitive at [format %.4g $f0] Hz with no tank capacitance, so its fixed capacitance alone resonates below f0"
    }
    if {[lindex [input_admittance [list {*}$resonator $most] $f0] 1] <= 0} {
        error "the resonator is still inductive at [format %.4g $f0] Hz with [format %.4g $most] F across it"
    }
    set lower 0.0
    set upper $most
    for {set step 0} {$step < [dict get $search steps]} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex [input_admittance [list {*}$resonator $middle] $f0] 1] < 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {($lower + $upper) / 2}]
}

# Ideal resonator
#
# A lossless centre-tapped inductor of differential inductance L_d and
# coupling k between its halves, with the tap grounded, a capacitance
# across X and Y, and capacitive loads on X and Y.
proc tauvane::size::ideal_resonator {inductance coupling load_x load_y capacitance frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set half [expr {$inductance / (2 * (1 + $coupling))}]
    set common [expr {$half * (1 - $coupling)}]
    set node [list 0.0 [expr {-1.0 / ($omega * $common)}]]
    set branch [list 0.0 [expr {$omega * $capacitance - 1.0 / ($omega * $inductance) + 0.5 / ($omega * $common)}]]
    return [list $branch $node [list 0.0 [expr {$omega * $load_x}]] [list 0.0 [expr {$omega * $load_y}]]]
}

# Ideal inverter-coupled filter
#
# Resonators 1 and 3 carry C01' and C12 on X, resonator 2 carries C12 twice,
# and each Y carries a balancing capacitor equal to the load on its X. The
# tank capacitances put every resonance on f0 with those loads; the slopes
# and the inverters are solved together, a fixed number of passes.
proc tauvane::size::ideal {f0 bw inductance coupling} {
    variable pi
    variable prototype
    variable search
    set g [chebyshev [dict get $prototype order] [dict get $prototype ripple_db]]
    set omega [expr {2 * $pi * $f0}]
    set most [expr {2.0 / ($omega ** 2 * $inductance)}]
    set b_end [expr {4.0 / ($omega * $inductance)}]
    set b_middle $b_end
    set change 1.0
    for {set pass 0} {$pass < [dict get $search passes]} {incr pass} {
        set coupling_caps [inverters $f0 $bw $g $b_end $b_middle]
        set end_load [expr {[dict get $coupling_caps C01_shunt] + [dict get $coupling_caps C12]}]
        set middle_load [expr {2 * [dict get $coupling_caps C12]}]
        set result [dict create]
        foreach position {end middle} load [list $end_load $middle_load] {
            set resonator [list tauvane::size::ideal_resonator $inductance $coupling $load $load]
            set capacitance [tune $resonator $f0 $most]
            set slope [dict get [resonance [list {*}$resonator $capacitance] $f0] slope]
            dict set result $position [dict create C_tank $capacitance C_bal $load load $load b_x $slope]
        }
        set new_end [dict get $result end b_x]
        set new_middle [dict get $result middle b_x]
        set change [expr {max(abs($new_end / $b_end - 1), abs($new_middle / $b_middle - 1))}]
        set b_end $new_end
        set b_middle $new_middle
        if {$change < 1e-9} {
            break
        }
    }
    if {$change >= 1e-6} {
        error "the slopes and inverters did not settle in [dict get $search passes] passes (last change [format %.2g $change])"
    }
    return [dict merge [dict create f0 $f0 bw $bw g $g z0 [dict get $prototype z0] \
        L_diff $inductance k $coupling] $coupling_caps $result]
}

# Quality factor of a bandpass filter, its centre frequency over its 3-dB
# bandwidth, as the reference filter defines it
proc tauvane::size::filter_q {f0 bandwidth} {
    if {!($f0 > 0) || !($bandwidth > 0)} {
        error "tauvane::size::filter_q: the centre frequency and the bandwidth must be positive, not '$f0' and '$bandwidth'"
    }
    return [expr {double($f0) / $bandwidth}]
}
