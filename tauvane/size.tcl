# Sizing of the bandpass filter bpf3. From the centre frequency and the
# prototype's ripple bandwidth it derives the capacitive inverters and the
# tank of each resonator, and then, from the spiral's pi model and the kit's
# tables, the loss, the pair, the Q mirror with its reference, the f0 bank,
# the tap's decoupling and the common-mode resonance at every corner and
# temperature.

namespace eval tauvane::size {
    namespace path ::tauvane::inductor
    variable pi 3.141592653589793

    # Chebyshev low-pass prototype and the ports
    variable prototype {order 3 ripple_db 0.1 z0 50.0}

    # Reachable designs: the ripple bandwidth for which the narrow-band
    # inverters hold, and the spiral's self-resonance over f0
    variable reach {least_bw 0.005 most_bw 0.2 srf_ratio 3.5}

    # Resonance search: the window around f0 and the bisection counts
    variable search {low 0.7 high 1.4 steps 40 difference 1e-4 passes 20}

    # Peak of the filter's S21: the window around f0 and its points, 0.1 %
    # of f0 apart, and the passes of the search about the highest
    variable peak_search {low 0.9 high 1.1 points 201 passes 40}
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
        error "the input inverter needs J01 = [format %.4g $j01] S, at least the port's [format %.4g $port] S" "" {TAUVANE REACH}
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
        error "the resonator has no resonance from [format %.4g $lower] to [format %.4g $upper] Hz" "" {TAUVANE REACH}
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
        error "the resonator is capacitive at [format %.4g $f0] Hz with no tank capacitance, so its fixed capacitance alone resonates below f0" "" {TAUVANE REACH}
    }
    if {[lindex [input_admittance [list {*}$resonator $most] $f0] 1] <= 0} {
        error "the resonator is still inductive at [format %.4g $f0] Hz with [format %.4g $most] F across it" "" {TAUVANE REACH}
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

# Design values
#
# The parts that the filter takes from the generators, with the generators'
# defaults, and the sizing's own choices. Sizes in um unless named.
namespace eval tauvane::size {
    variable corners {tt ss ff}
    variable temperatures {-40 27 80}
    variable supply 1.2

    # cornerCAP.lib scales the MIM's area and edge capacitance by 0.9 for
    # cap_bcs and 1.1 for cap_wcs; ff runs bcs and ss wcs
    variable mim {area 1.5e-15 edge 40e-18 scale {tt 1.0 ss 1.1 ff 0.9}}

    # Pelgrom coefficients of sg13_lv_nmos in sg13g2_moslv_mismatch.lib, in
    # V um and um, for one sigma
    variable mismatch {vt 0.0039 beta 0.005 sigmas 3}

    # The bank's unit MIM is sized here, and its search stops at a side at
    # which the switch's resistance would spoil the bank's Q. The bits and
    # the switches are the generator's defaults.
    variable bank {largest_unit 25}

    # Mirror: the units and the reference share this gate length, the unit
    # branches sit at the pair's tail voltage, and the plain reference is an
    # rppd of this width. The tail node sits 0.58 to 0.70 V above vss, and
    # the tables hold the units at 0.6 V and 0.05 V only, so 0.6 V is taken.
    # The unit is found in passes at its own finger width, and the last
    # pass must move it by less than settle, in um.
    variable tail {l 0.5 vds 0.6 code_bits 5 most_units 128 least_w 1.21 passes 8 settle 1e-3}
    # One reference serves the three Q mirrors. A plain one is an rppd into
    # each mirror's diode; the loop's PMOS mirror has one more output for
    # each diode after the first, which closes the loop.
    variable reference {target 200e-6 rppd_w 1 loop_ratio 4 mirrors 3}

    # Source above the bulk
    #
    # The pair's gates and drains sit at the supply through the spiral's
    # tap, so each device is biased as a diode, vds = vgs, with its source,
    # the tail node, at the supply less vgs. The source's height is found
    # by passes from the first value here, and so is the voltage across
    # the loop's rppd, from none. The last pass must move it by less than
    # settle, in V.
    variable body {pair_vds diode pair_vsb 0.6 passes 4 settle 1e-3}

    # Targets
    variable targets {
        loss_db 3 step_pct 1.0 cm_ratio 3.5 idd 5.4e-3 code_margin 3
        bank_spare 1 switch_vds 0.05
    }

    # Supply return in the common-mode check, from the study of the shared
    # VDD return: rail from 0.07 to 1 nH, and at each tap a decoupling of at
    # least 100 pF through 20 pH
    variable supply_return {rails {0.07e-9 1e-9} least 100e-12 connection 20e-12}

    # Tap decoupling
    #
    # An sg13_lv_nmos MOS capacitor of 10 um fingers at L = 1 um, in rows
    # under an array of square cap_cmim, with the bank's ptap ring around
    # both. Magic's cap_cmim generator clips a side to 2 um to the rule
    # gen.mim_largest with only a message, so no side outside that is
    # taken. The array has at most most_columns in each direction, and one
    # side at most twice the other.
    variable decoupling {
        finger_w 10 l 1 least_side 2 most_columns 8 aspect 2
        ring_margin 1.2 ring_width 0.5 gate_layer GatPoly
        mos_table decoupling_mos.tsv mim_table decoupling_mim.tsv
    }
}

# The bank's generator options with the sizing's own
proc tauvane::size::bank_options {} {
    variable bank
    return [dict merge [defaults $tauvane::capbank::spec] $bank]
}

proc tauvane::size::defaults {spec} {
    set values [dict create]
    dict for {option rule} $spec {
        dict set values [string range $option 1 end] [lindex $rule 1]
    }
    return $values
}

# Spiral
#
# The filter's spiral is lres as the generator draws it by default. Its
# differential impedance at f0 and each temperature comes from the pi model,
# and the metal's capacitance, the closed-form oxide capacitance, sits a
# quarter on each of LA and LB as in the own extraction.
proc tauvane::size::spiral {} {
    set options [defaults $tauvane::spiral::spec]
    set model [tauvane::inductor::model [expr {[dict get $options width] * 1e-6}] \
        [expr {[dict get $options spacing] * 1e-6}] [expr {[dict get $options diameter] * 1e-6}] \
        [dict get $options turns]]
    dict set model options $options
    return $model
}

proc tauvane::size::spiral_admittances {model temperature frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set scale [tauvane::inductor::temperature_scale $temperature]
    set dm [complex_divide {1.0 0.0} [tauvane::inductor::differential $model $frequency $temperature]]
    set series [list [expr {[dict get $model R_dc] / 2 * $scale}] [expr {$omega * [dict get $model L_cm]}]]
    set node [complex_add [complex_divide {1.0 0.0} $series] [list 0.0 [expr {$omega * [dict get $model C_ox] / 4}]]]
    set branch [complex_subtract $dm [complex_scale [complex_divide {1.0 0.0} $series] 0.5]]
    return [list $branch $node]
}

# Transistors
#
# A device of width w (um) at a drain current and a height of its source
# above the bulk, from the gm/ID tables: its conductances and capacitances
# in S and F
proc tauvane::size::device {corner temperature l vds width current {vsb 0}} {
    set point [tauvane::tables::at $corner $temperature $l $vds id [expr {$current / $width}] $vsb]
    set result [dict create vgs [dict get $point vgs] gm_id [dict get $point gm_id] id $current vsb $vsb]
    foreach key {gm gds cgg cgs cgd cdd} {
        dict set result $key [expr {[dict get $point $key] * $width}]
    }
    return $result
}

# A switch fully on, its gate at the supply and its channel at vss
proc tauvane::size::switch_on {corner temperature l width} {
    variable supply
    variable targets
    set point [tauvane::tables::at $corner $temperature $l [dict get $targets switch_vds] vgs $supply]
    return [dict create g [expr {[dict get $point gds] * $width}] c [expr {[dict get $point cdd] * $width}]]
}

proc tauvane::size::switch_off {corner temperature l width} {
    variable targets
    set point [tauvane::tables::at $corner $temperature $l [dict get $targets switch_vds] vgs 0.0]
    return [dict create g 0.0 c [expr {[dict get $point cdd] * $width}]]
}

# Bank
#
# One unit MIM, its capacitance at a corner
proc tauvane::size::unit_mim {side corner} {
    variable mim
    set scale [dict get $mim scale $corner]
    return [expr {$scale * ([dict get $mim area] * $side * $side + [dict get $mim edge] * 4 * $side)}]
}

# The bank's devices at one corner and temperature, for a unit MIM of the
# given side: per bit its weight, its capacitance on each side, and its
# switch and pull-downs on and off
proc tauvane::size::bank_parts {side corner temperature} {
    set bank [bank_options]
    dict with bank {}
    set parts {}
    for {set k 0} {$k < $bits} {incr k} {
        set units [expr {1 << $k}]
        set width [expr {$units * $fingers * $switchw}]
        lappend parts [dict create units $units mim [expr {$units * [unit_mim $side $corner]}] \
            on [switch_on $corner $temperature $switchl $width] \
            off [switch_off $corner $temperature $switchl $width] \
            pull_on [switch_on $corner $temperature $switchl $pullw] \
            pull_off [switch_off $corner $temperature $switchl $pullw]]
    }
    return $parts
}

# The bank at an integer code as {branch node}. Each bit is symmetric about
# its switch's middle, so the half circuit gives both modes: in the
# differential mode the switch's middle is at rest and the half is the MIM
# in series with the node's junctions, its pull-down and twice the switch;
# in the common mode the switch carries nothing.
proc tauvane::size::bank_admittances {parts code frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set branch {0.0 0.0}
    set node {0.0 0.0}
    set bit 0
    foreach part $parts {
        set state [expr {($code >> $bit) & 1 ? "on" : "off"}]
        set switch [dict get $part $state]
        set pull [dict get $part pull_$state]
        set ground [list [dict get $pull g] [expr {$omega * ([dict get $switch c] + [dict get $pull c])}]]
        set across [list [expr {2 * [dict get $switch g]}] 0.0]
        set mim [list 0.0 [expr {$omega * [dict get $part mim]}]]
        set differential [series $mim [complex_add $ground $across]]
        set common [series $mim $ground]
        set branch [complex_add $branch [complex_scale [complex_subtract $differential $common] 0.5]]
        set node [complex_add $node $common]
        incr bit
    }
    return [list $branch $node]
}

proc tauvane::size::series {a b} {
    return [complex_divide [complex_multiply $a $b] [complex_add $a $b]]
}

# The bank at a code between two integers, by linear interpolation of its
# admittances, which lets a bisection find the code that tunes a resonator
proc tauvane::size::bank_between {parts code frequency} {
    set bank [bank_options]
    set most [expr {(1 << [dict get $bank bits]) - 1}]
    set low [expr {min($most - 1, max(0, int(floor($code))))}]
    set fraction [expr {$code - $low}]
    lassign [bank_admittances $parts $low $frequency] branch_low node_low
    lassign [bank_admittances $parts [expr {$low + 1}] $frequency] branch_high node_high
    return [list \
        [complex_add [complex_scale $branch_low [expr {1 - $fraction}]] [complex_scale $branch_high $fraction]] \
        [complex_add [complex_scale $node_low [expr {1 - $fraction}]] [complex_scale $node_high $fraction]]]
}

# Resonator of the filter
#
# A state dict holds the spiral model, the temperature, the pair as a
# device dict, the bank's parts, the fixed MIM across X and Y, the loads on
# X and Y, and a code. The pair gives -gm/2 + gds/2 across X and Y and the
# capacitances of its gates and drains: 2 cgd across X and Y, and the rest
# of cgg and cdd from each node to ground, as with the tail at rest.
proc tauvane::size::filter_resonator {state extra frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    dict with state {}
    lassign [spiral_admittances $model $temperature $frequency] branch node
    lassign [bank_between $parts $code $frequency] bank_branch bank_node
    set branch [complex_add $branch $bank_branch]
    set node [complex_add $node $bank_node]
    set branch [complex_add $branch [list [expr {([dict get $pair gds] - [dict get $pair gm]) / 2}] \
        [expr {$omega * (2 * [dict get $pair cgd] + $fixed + $extra)}]]]
    set node [complex_add $node [list 0.0 \
        [expr {$omega * ([dict get $pair cgg] + [dict get $pair cdd] - 2 * [dict get $pair cgd])}]]]
    return [list $branch $node [list 0.0 [expr {$omega * $load_x}]] [list 0.0 [expr {$omega * $load_y}]]]
}

# Tuning a resonator
#
# The code of the bank, between 0 and its top, that puts the resonance on
# f0; outside that range the code is extended linearly from the
# susceptances at f0 of codes 0 and the top, so that a corner out of reach
# reports how far.
proc tauvane::size::tune_code {state f0} {
    set bank [bank_options]
    variable search
    set most [expr {(1 << [dict get $bank bits]) - 1}]
    set susceptance {}
    foreach code [list 0 $most] {
        dict set state code $code
        lappend susceptance [lindex [input_admittance [list tauvane::size::filter_resonator $state 0.0] $f0] 1]
    }
    lassign $susceptance lowest highest
    if {$lowest >= 0 || $highest <= 0} {
        return [expr {-$lowest / ($highest - $lowest) * $most}]
    }
    set lower 0.0
    set upper $most
    for {set step 0} {$step < [dict get $search steps]} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        dict set state code $middle
        if {[lindex [input_admittance [list tauvane::size::filter_resonator $state 0.0] $f0] 1] < 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {($lower + $upper) / 2}]
}

# The pair's current per device at which the conductance at X at f0 falls
# to a target, by bisection over the table's currents, with the source at
# the state's pair_vsb; the conductance falls as the current rises
proc tauvane::size::pair_current {state corner temperature f0 target} {
    variable body
    set pair [dict get $state pair_options]
    set vsb [dict get $state pair_vsb]
    set width [expr {[dict get $pair w] * [dict get $pair fingers]}]
    lassign [tauvane::tables::span $corner $temperature [dict get $pair l] [dict get $body pair_vds] id $vsb] least most
    set lower [expr {$least * $width * (1 + 1e-9)}]
    set upper [expr {$most * $width * (1 - 1e-9)}]
    set excess [list tauvane::size::pair_excess $state $corner $temperature $f0 $target]
    set highest [{*}$excess $upper]
    if {$highest > 0} {
        error "the pair cannot reach a conductance of [format %.4g $target] S at X at $corner and $temperature C: at [format %.3g $upper] A it leaves [format %.4g [expr {$highest + $target}]] S" "" {TAUVANE REACH}
    }
    if {[{*}$excess $lower] < 0} {
        return $lower
    }
    return [root $excess $lower $upper]
}

# The conductance at X at f0 over a target, with the pair at a current
proc tauvane::size::pair_excess {state corner temperature f0 target current} {
    dict set state pair [pair_device $corner $temperature [dict get $state pair_options] $current [dict get $state pair_vsb]]
    return [expr {[lindex [input_admittance [list tauvane::size::filter_resonator $state 0.0] $f0] 0] - $target}]
}

# One device of the pair at a current, with its source vsb above the bulk
proc tauvane::size::pair_device {corner temperature pair current vsb} {
    variable body
    return [device $corner $temperature [dict get $pair l] [dict get $body pair_vds] \
        [expr {[dict get $pair w] * [dict get $pair fingers]}] $current $vsb]
}

# The pair's current for a target conductance at X, with its source at the
# supply less the vgs at that current. Each pass finds the current at the
# last pass's source and moves the source to the supply less its vgs.
# Returns the device at the current, with the source that it was found at.
proc tauvane::size::pair_solution {state corner temperature f0 target} {
    set current [list apply {{state corner temperature f0 target vsb} {
        dict set state pair_vsb $vsb
        tauvane::size::pair_current $state $corner $temperature $f0 $target
    }} $state $corner $temperature $f0 $target]
    return [settled_pair $corner $temperature [dict get $state pair_options] $current ""]
}

# The passes of the pair's source: current is a command that gives the
# current at a source voltage, and where names the case in the error
proc tauvane::size::settled_pair {corner temperature pair current where} {
    variable body
    variable supply
    set vsb [dict get $body pair_vsb]
    for {set pass 0} {$pass < [dict get $body passes]} {incr pass} {
        set device [pair_device $corner $temperature $pair [{*}$current $vsb] $vsb]
        set next [expr {$supply - [dict get $device vgs]}]
        set change [expr {abs($next - $vsb)}]
        set vsb $next
    }
    if {$change >= [dict get $body settle]} {
        error "the pair's source at $corner and $temperature C$where did not settle in [dict get $body passes] passes (last change [format %.2g $change] V)"
    }
    return $device
}

# Reference
#
# The gate-source voltage of the mirror's diode at a current, and the
# current of a unit of the given width at that gate voltage and the tail's
# drain voltage, with fingers of the width that may follow, or else of the
# tables' narrowest
proc tauvane::size::diode_vgs {corner temperature width current} {
    variable tail
    return [dict get [tauvane::tables::at $corner $temperature [dict get $tail l] diode id [expr {$current / $width}]] vgs]
}

proc tauvane::size::unit_current {corner temperature vgs width args} {
    variable tail
    return [expr {[dict get [tauvane::tables::at $corner $temperature [dict get $tail l] [dict get $tail vds] vgs $vgs 0 {*}$args] id] * $width}]
}

# A current where a function of it changes sign, by bisection on a
# logarithmic scale between two currents; the function falls with it
proc tauvane::size::root {function lower upper} {
    variable search
    if {[{*}$function $lower] < 0 || [{*}$function $upper] > 0} {
        error "no current from [format %.3g $lower] to [format %.3g $upper] A solves [lindex $function 0]"
    }
    for {set step 0} {$step < [dict get $search steps]} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        if {[{*}$function $middle] > 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {sqrt($lower * $upper)}]
}

# Plain reference: an rppd from the supply into the diode. Returns the
# excess of the resistor's voltage over what is left of the supply.
proc tauvane::size::plain_balance {corner temperature width resistance current} {
    variable supply
    return [expr {$supply - [diode_vgs $corner $temperature $width $current] - $current * $resistance}]
}

# Constant-gm reference: the diode and a device ratio times wider carry the
# same current, and the rppd in the wide one's source takes the difference
# of their gate voltages. The wide device's source sits I R above its bulk
# on vss. offset shifts the wide device's threshold, for the mismatch.
proc tauvane::size::loop_balance {corner temperature width ratio resistance offset current} {
    set vgs [diode_vgs $corner $temperature $width $current]
    set other [wide_vgs $corner $temperature [expr {$width * $ratio}] $current [expr {$current * $resistance}]]
    return [expr {$vgs - $other - $offset - $current * $resistance}]
}

proc tauvane::size::wide_vgs {corner temperature width current vsb} {
    variable tail
    return [dict get [tauvane::tables::at $corner $temperature [dict get $tail l] [dict get $tail vds] \
        id [expr {$current / $width}] $vsb] vgs]
}

# The loop's current, searched up to the current at which the rppd lifts
# the wide device's source to the top of its table
proc tauvane::size::loop_current {corner temperature width ratio resistance offset} {
    variable tail
    set heights [tauvane::tables::heights $corner $temperature [dict get $tail l] [dict get $tail vds]]
    set upper [expr {min(1e-3, [lindex $heights end] / $resistance)}]
    return [root [list tauvane::size::loop_balance $corner $temperature $width $ratio $resistance $offset] 1e-6 $upper]
}

# The resistance of an rppd of the reference's width, per um of length
proc tauvane::size::rppd_per_um {corner temperature} {
    variable reference
    set width [dict get $reference rppd_w]
    set short [tauvane::tables::rppd $corner $temperature $width 10]
    set long [tauvane::tables::rppd $corner $temperature $width 20]
    return [list [expr {($long - $short) / 10.0}] [expr {2 * $short - $long}]]
}

proc tauvane::size::rppd_length {resistance} {
    lassign [rppd_per_um tt 27] per_um ends
    set length [expr {($resistance - $ends) / $per_um}]
    return [expr {ceil($length * 100 - 1e-6) / 100.0}]
}

proc tauvane::size::rppd_value {corner temperature length} {
    lassign [rppd_per_um $corner $temperature] per_um ends
    return [expr {$ends + $per_um * $length}]
}

# Both references over the points: their rppd lengths and their currents
proc tauvane::size::references {points width} {
    variable reference
    variable supply
    variable body
    set target [dict get $reference target]
    set ratio [dict get $reference loop_ratio]
    set plain_length [rppd_length [expr {($supply - [diode_vgs tt 27 $width $target]) / $target}]]

    # The loop's rppd takes the difference of the gate voltages, which
    # lifts the wide device's source by as much
    set loop_target [expr {$target / 2}]
    set diode [diode_vgs tt 27 $width $loop_target]
    set drop 0.0
    for {set pass 0} {$pass < [dict get $body passes]} {incr pass} {
        set next [expr {$diode - [wide_vgs tt 27 [expr {$width * $ratio}] $loop_target $drop]}]
        set change [expr {abs($next - $drop)}]
        set drop $next
    }
    if {$change >= [dict get $body settle]} {
        error "the loop's rppd voltage did not settle in [dict get $body passes] passes (last change [format %.2g $change] V)"
    }
    set loop_length [rppd_length [expr {$drop / $loop_target}]]

    set mirrors [dict get $reference mirrors]
    set result [dict create plain [dict create length $plain_length branches $mirrors] \
        loop [dict create length $loop_length branches [expr {1 + $mirrors}] ratio $ratio]]
    foreach point $points {
        lassign $point corner temperature
        set resistance [rppd_value $corner $temperature $plain_length]
        dict set result plain current $point \
            [root [list tauvane::size::plain_balance $corner $temperature $width $resistance] 1e-6 1e-3]
        set resistance [rppd_value $corner $temperature $loop_length]
        dict set result loop current $point [loop_current $corner $temperature $width $ratio $resistance 0.0]
    }
    return $result
}

# Mismatch
#
# One sigma of a device's current from the Pelgrom terms at its gm/ID, and
# of the tail against its reference, in parts
proc tauvane::size::current_sigma {gm_id width length} {
    variable mismatch
    set area [expr {$width * $length}]
    set vt [expr {[dict get $mismatch vt] / sqrt($area)}]
    set beta [expr {[dict get $mismatch beta] / sqrt($area)}]
    return [expr {hypot($gm_id * $vt, $beta)}]
}

# The filter
#
# The sizing proper. Every corner and temperature of the specification is
# a point, and both resonator positions, the ends and the middle, are sized;
# the three share the f0 code and the Q code.
proc tauvane::size::bpf3 {f0 bw} {
    variable pi
    variable reach
    variable corners
    variable temperatures
    variable targets
    variable body
    set bank [bank_options]
    set command tauvane::size
    if {!($bw >= [dict get $reach least_bw] && $bw <= [dict get $reach most_bw])} {
        error "$command: option -bw must lie from [dict get $reach least_bw] to [dict get $reach most_bw], where the narrow-band inverters hold, not [format %g $bw]"
    }
    set omega [expr {2 * $pi * $f0}]
    set points {}
    foreach corner $corners {
        foreach temperature $temperatures {
            lappend points [list $corner $temperature]
        }
    }

    # Spiral and the ideal inverters
    set model [spiral]
    set impedance [tauvane::inductor::differential $model $f0 27]
    set inductance [expr {[lindex $impedance 1] / $omega}]
    if {!($inductance > 0)} {
        error "the spiral is no inductor at [format %g $f0] Hz" "" {TAUVANE REACH}
    }
    set ideal [ideal $f0 $bw $inductance [dict get $model k]]
    set g [dict get $ideal g]
    set q_target [unloaded_q $g $bw [dict get $targets loss_db]]
    set pair [defaults $tauvane::pair::spec]
    set pair_width [expr {[dict get $pair w] * [dict get $pair fingers]}]

    # The inverters from the slopes of the resonators as built, at tt and
    # 27 C with a first bank of 8 um units and the pair at the current that
    # cancels the loss, in two passes from the ideal resonators' slopes
    set base_state [dict create model $model temperature 27 pair_options $pair \
        pair_vsb [dict get $body pair_vsb] fixed 0.0 code 7.5 load_x 0.0 load_y 0.0]
    set first_side 8.0
    set most [expr {2.0 / ($omega ** 2 * $inductance)}]
    set slopes [list [dict get $ideal end b_x] [dict get $ideal middle b_x]]
    set device [pair_device tt 27 $pair 0.5e-3 [dict get $body pair_vsb]]
    for {set pass 0} {$pass < 2} {incr pass} {
        set coupling [inverters $f0 $bw $g {*}$slopes]
        set end_load [expr {[dict get $coupling C01_shunt] + [dict get $coupling C12]}]
        set middle_load [expr {2 * [dict get $coupling C12]}]
        set positions [dict create end [list $end_load $end_load] middle [list $middle_load $middle_load]]
        set slopes {}
        foreach position {end middle} {
            set state [point_state $base_state $positions $position tt 27 $first_side 0.0 7.5]
            dict set state pair $device
            dict set state fixed [tune [list tauvane::size::filter_resonator $state] $f0 $most]
            set device [pair_solution $state tt 27 $f0 0.0]
            lappend slopes [slope [list tauvane::size::filter_resonator $state 0.0] $f0]
        }
    }

    # The pair's current at each point, with the first bank, sets its
    # capacitance for the bank's search
    set devices [dict create]
    foreach point $points {
        lassign $point corner temperature
        set state [point_state $base_state $positions end $corner $temperature $first_side 0.0 7.5]
        dict set state pair [pair_device $corner $temperature $pair [dict get $device id] [dict get $device vsb]]
        dict set state fixed [tune [list tauvane::size::filter_resonator $state] $f0 $most]
        dict set devices $point [pair_solution $state $corner $temperature $f0 0.0]
    }

    # Bank unit: the largest side whose steps stay under the bound at every
    # point, which leaves the most codes to spare at both ends. A side too
    # large for the fixed MIM to take up fails as well.
    set lower [tauvane::capbank::least_side]
    set upper [dict get $bank largest_unit]
    if {![fine_steps $base_state $positions $devices $points $f0 $lower]} {
        error "even a bank of the least unit MIM steps f0 by [dict get $targets step_pct] % or more" "" {TAUVANE REACH}
    }
    for {set step 0} {$step < 12} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[fine_steps $base_state $positions $devices $points $f0 $middle]} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set side [expr {floor($lower * 20 + 1e-6) / 20.0}]
    set layout [bank_layout $base_state $positions $devices $points $f0 $side]
    if {![dict get $layout covered]} {
        error "with steps under [dict get $targets step_pct] % the f0 bank needs codes [format %.2f [dict get $layout low]] to [format %.2f [dict get $layout high]] at the corners" "" {TAUVANE REACH}
    }

    # Steps of the bank at every code and point
    set steps [bank_steps $base_state $positions $devices $points $f0 $side $layout all]
    set worst_step [dict get $steps worst]

    # Loss and the pair at each point, at the code nearest its tuning
    set top [expr {(1 << [dict get $bank bits]) - 1}]
    set rows [dict create]
    foreach point $points {
        lassign $point corner temperature
        set code [expr {min($top, max(0, round([dict get $layout codes $point end])))}]
        set state [point_state $base_state $positions end $corner $temperature $side [dict get $layout fixed end] $code]
        dict set state pair [dict get $devices $point]
        set resonator [list tauvane::size::filter_resonator $state 0.0]
        set slope [slope $resonator $f0]
        set device [pair_solution $state $corner $temperature $f0 0.0]
        set cancel [dict get $device id]
        set meeting [pair_solution $state $corner $temperature $f0 [expr {$slope / $q_target}]]
        set needed [dict get $meeting id]
        dict set state pair $device
        set losses [loss_terms $state $f0]
        dict set state pair [dict merge $device {gm 0.0}]
        set idle [lindex [input_admittance [list tauvane::size::filter_resonator $state 0.0] $f0] 0]
        dict set rows $point [dict merge $losses [dict create code $code b_x $slope \
            q_unloaded [expr {$slope / $idle}] cancel $cancel needed $needed gm_id [dict get $device gm_id] \
            gm [dict get $device gm] gds [dict get $device gds] cancel_vsb [dict get $device vsb] \
            needed_vsb [dict get $meeting vsb]]]
    }

    # References, the unit and the base
    set mirror [defaults $tauvane::mirror::spec]
    set diode_width [expr {[dict get $mirror refw] * [dict get $mirror reffingers]}]
    set references [references $points $diode_width]
    set choices [dict create]
    foreach kind {plain loop} {
        dict set choices $kind [mirror_plan $kind $references $rows $points $diode_width]
    }
    set chosen [expr {[dict get $choices loop span] < [dict get $choices plain span] ? "loop" : "plain"}]
    set plan [dict get $choices $chosen]

    # Tap decoupling
    lassign [size_decoupling $points $f0] decoupling decoupling_figures

    # Supply current at every point at its 0 dB code, with the gate current
    # of the three taps' MOS capacitors. Each point's search starts from
    # the code that meets the loss in a lone end resonator.
    set filter [dict create base_state $base_state positions $positions side $side \
        fixed [dict get $layout fixed] coupling $coupling pair_options $pair \
        z0 [dict get $ideal z0] f0 $f0 base [dict get $plan base]]
    foreach point $points {
        dict set filter codes $point [dict get $rows $point code]
        dict set filter unit_current $point [dict get $plan unit_current $point]
        dict set filter reference $point \
            [expr {[dict get $references $chosen current $point] * [dict get $references $chosen branches]}]
        dict set filter leakage $point [expr {3 * [dict get $decoupling_figures points $point leakage]}]
    }
    set supply [dict create]
    foreach point $points {
        set found [zero_db_code $filter $point [expr {int(floor([dict get $plan codes $point needed]))}]]
        dict set supply $point [dict merge $found [supply_parts $filter $point [dict get $found code]]]
    }
    lassign [largest_current $points [dict map {point values} $supply {dict get $values current}]] \
        supply_current point
    set idd [dict create point $point code [dict get $supply $point code] current $supply_current \
        leakage [dict get $supply $point leakage] points $supply]

    # Common-mode resonance through the tap's decoupling
    set common [common_mode $base_state $positions $devices $points $side $layout $decoupling_figures $f0]

    return [dict create f0 $f0 bw $bw ideal $ideal coupling $coupling slopes $slopes positions $positions \
        devices $devices g $g q_target $q_target inductance $inductance \
        model $model pair $pair pair_width $pair_width side $side unit_mim [unit_mim $side tt] \
        layout $layout worst_step $worst_step steps $steps rows $rows points $points \
        references $references choices $choices reference $chosen mirror $plan \
        idd $idd common $common \
        decoupling $decoupling decoupling_figures $decoupling_figures \
        b_x [dict get $rows {tt 27} b_x]]
}

# The resonance and slope at X of one resonator of a sizing, at a point and
# position, with its bank on the point's code and its pair at the current
# that meets the loss
proc tauvane::size::resonator_figures {sizing point position} {
    lassign $point corner temperature
    set pair [dict get $sizing pair]
    set row [dict get $sizing rows $point]
    set state [point_state [dict create model [dict get $sizing model] pair_options $pair] \
        [dict get $sizing positions] $position $corner $temperature [dict get $sizing side] \
        [dict get $sizing layout fixed $position] [dict get $row code]]
    dict set state pair [pair_device $corner $temperature $pair [dict get $row needed] [dict get $row needed_vsb]]
    return [resonance [list tauvane::size::filter_resonator $state 0.0] [dict get $sizing f0]]
}

# A resonator's state at a point and position, with the MIMs at the
# point's corner
proc tauvane::size::point_state {base positions position corner temperature side fixed code} {
    variable mim
    variable bank_cache
    set scale [dict get $mim scale $corner]
    lassign [dict get $positions $position] load_x load_y
    set key [list $side $corner $temperature]
    if {![info exists bank_cache] || ![dict exists $bank_cache $key]} {
        dict set bank_cache $key [bank_parts $side $corner $temperature]
    }
    return [dict merge $base [dict create temperature $temperature parts [dict get $bank_cache $key] \
        fixed [expr {$fixed * $scale}] code $code \
        load_x [expr {$load_x * $scale}] load_y [expr {$load_y * $scale}]]]
}

# Whether a bank of the given unit steps f0 by less than the bound at
# every point, judged at its largest steps, from code 0 and at the top bit
proc tauvane::size::fine_steps {base positions devices points f0 side} {
    variable targets
    if {[catch {bank_layout $base $positions $devices $points $f0 $side} layout options]} {
        if {[dict get $options -errorcode] eq {TAUVANE REACH}} {
            return 0
        }
        return -options $options $layout
    }
    set steps [bank_steps $base $positions $devices $points $f0 $side $layout largest]
    return [expr {[dict get $steps worst] < [dict get $targets step_pct]}]
}

# The bank's steps of f0 in %, from each code to the next, at every point
# and position, or only from code 0 and into the top bit
proc tauvane::size::bank_steps {base positions devices points f0 side layout which} {
    set bank [bank_options]
    set top [expr {(1 << [dict get $bank bits]) - 1}]
    set half [expr {1 << ([dict get $bank bits] - 1)}]
    set pairs [list 0 [expr {$half - 1}]]
    if {$which eq "all"} {
        set pairs {}
        for {set code 0} {$code < $top} {incr code} {
            lappend pairs $code
        }
    }
    set worst 0.0
    set where {}
    foreach point $points {
        lassign $point corner temperature
        foreach position {end middle} {
            set state [point_state $base $positions $position $corner $temperature $side \
                [dict get $layout fixed $position] 0]
            dict set state pair [dict get $devices $point]
            foreach code $pairs {
                set frequencies {}
                foreach step [list $code [expr {$code + 1}]] {
                    dict set state code $step
                    lappend frequencies [dict get [resonance [list tauvane::size::filter_resonator $state 0.0] $f0] frequency]
                }
                lassign $frequencies below above
                set percent [expr {($below - $above) / $below * 100}]
                if {$percent > $worst} {
                    set worst $percent
                    set where [list $corner $temperature $position $code]
                }
            }
        }
    }
    return [dict create worst $worst where $where]
}

# The bank's tuning for a unit MIM of the given side. The fixed MIM of each
# position puts tt at 27 C on a nominal code, which moves until the codes
# of all points sit in the middle of the range; the points must then keep
# codes to spare at both ends.
proc tauvane::size::bank_layout {base positions devices points f0 side} {
    set bank [bank_options]
    variable targets
    variable pi
    set top [expr {(1 << [dict get $bank bits]) - 1}]
    set nominal [expr {$top / 2.0}]
    set omega [expr {2 * $pi * $f0}]
    set most [expr {2.0 / ($omega ** 2 * [dict get $base model L])}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set fixed [dict create]
        foreach position {end middle} {
            set state [point_state $base $positions $position tt 27 $side 0.0 $nominal]
            dict set state pair [dict get $devices {tt 27}]
            dict set fixed $position [tune [list tauvane::size::filter_resonator $state] $f0 $most]
        }
        set codes [dict create]
        set all {}
        foreach point $points {
            lassign $point corner temperature
            foreach position {end middle} {
                set state [point_state $base $positions $position $corner $temperature $side [dict get $fixed $position] 0]
                dict set state pair [dict get $devices $point]
                set code [tune_code $state $f0]
                dict set codes $point $position $code
                lappend all $code
            }
        }
        set low [tcl::mathfunc::min {*}$all]
        set high [tcl::mathfunc::max {*}$all]
        set shift [expr {$top / 2.0 - ($low + $high) / 2}]
        if {abs($shift) < 0.05} {
            break
        }
        set nominal [expr {min($top - 0.5, max(0.5, $nominal + $shift))}]
    }

    # The codes to spare at each end hold an error of the tank capacitance,
    # such as the extraction's, of this share of the whole
    set parts [bank_parts $side tt 27]
    set span [expr {[dm_capacitance $parts $top $f0] - [dm_capacitance $parts 0 $f0]}]
    set step [expr {$span / $top}]
    set spare [expr {min($low, $top - $high)}]
    return [dict create side $side fixed $fixed codes $codes nominal $nominal low $low high $high \
        spare $spare allowance [expr {$spare * $step / ($most / 2)}] step $step span $span \
        covered [expr {$spare >= [dict get $targets bank_spare]}]]
}

# The bank's capacitance across X and Y at a code, from its differential
# susceptance
proc tauvane::size::dm_capacitance {parts code frequency} {
    variable pi
    lassign [bank_admittances $parts $code $frequency] branch node
    return [expr {([lindex $branch 1] + [lindex $node 1] / 2) / (2 * $pi * $frequency)}]
}

proc tauvane::size::dm_conductance {parts code frequency} {
    lassign [bank_admittances $parts $code $frequency] branch node
    return [expr {[lindex $branch 0] + [lindex $node 0] / 2}]
}

# The loss across X and Y of a resonator at f0, term by term, in S
proc tauvane::size::loss_terms {state f0} {
    dict with state {}
    set spiral [lindex [complex_divide {1.0 0.0} [tauvane::inductor::differential $model $f0 $temperature]] 0]
    set bank [dm_conductance $parts $code $f0]
    set drains [expr {[dict get $pair gds] / 2}]
    return [dict create spiral $spiral bank $bank drains $drains total [expr {$spiral + $bank + $drains}]]
}

# The Q mirror with one reference: the unit width that spans the points'
# tails with three codes and three sigma to spare at both ends, less one
# code that the whole base may take, the base, and the codes of each
# point. A tail of U um of unit width has its branches' total width U, so
# its mismatch does not depend on the unit.
#
# Each unit is one finger of the unit width, and a wider finger carries
# more current per um, so the branches are read at the unit's own finger
# width. The first pass reads them at the tables' narrowest fingers, 4 um,
# and each later pass at the last pass's unit. The unit settles because a
# wider finger asks for a narrower unit, at about a fifth of the change.
proc tauvane::size::mirror_plan {kind references rows points diode_width} {
    variable tail
    lassign [code_limits] top margin sigmas
    set grid [tauvane::rules::get grid]

    set finger {}
    set change Inf
    set units {}
    for {set pass 0} {$pass < [dict get $tail passes]} {incr pass} {
        set unit [dict get [tail_widths $kind $references $rows $points $diode_width $finger] unit]
        if {$finger ne ""} {
            set change [expr {abs($unit - [lindex $finger 0])}]
        }
        lappend units $unit
        set finger [list $unit]
    }
    if {!($change < [dict get $tail settle])} {
        error "the Q mirror's unit did not settle in [dict get $tail passes] passes (last change [format %.2g $change] um)"
    }

    # The drawn unit on the grid, with the branches read at its fingers
    set unit [expr {ceil($unit / $grid - 1e-6) * $grid}]
    set spans [tail_widths $kind $references $rows $points $diode_width [list $unit]]
    set widths [dict get $spans widths]
    set low [dict get $spans low]
    set base [expr {int(floor($low / $unit - $margin + 1e-9))}]

    set codes [dict create]
    set unit_current [dict create]
    set margin_low Inf
    set margin_high Inf
    foreach point $points {
        dict with widths $point {}
        dict set unit_current $point [expr {$per_um * $unit}]
        set bottom [expr {$cancel * (1 - $sigmas * $sigma) / $unit - $base}]
        set upper [expr {$top - ($cancel * (1 + $sigmas * $sigma) / $unit - $base)}]
        dict set codes $point [dict create cancel [expr {$cancel / $unit - $base}] \
            needed [expr {$needed / $unit - $base}] sigma $sigma low $bottom high $upper \
            per_um $per_um narrow_per_um $narrow_per_um]
        set margin_low [expr {min($margin_low, $bottom)}]
        set margin_high [expr {min($margin_high, $upper)}]
    }
    return [dict create kind $kind unit_w $unit base $base span [dict get $spans span] unit_current $unit_current \
        codes $codes margin_low $margin_low margin_high $margin_high \
        total_units [expr {$base + $top}] passes $units]
}

# The Q code's top, the codes to spare at each end and the sigmas of
# mismatch that they must hold
proc tauvane::size::code_limits {} {
    variable tail
    variable targets
    variable mismatch
    return [list [expr {(1 << [dict get $tail code_bits]) - 1}] [dict get $targets code_margin] \
        [dict get $mismatch sigmas]]
}

# The tails' total unit widths at every point, with their branches read at
# a finger width, given as a list of none or one, and the unit that spans
# them. Each point's widths hold the current per um of the branches at
# that finger width and at the tables' narrowest.
proc tauvane::size::tail_widths {kind references rows points diode_width finger} {
    variable tail
    lassign [code_limits] top margin sigmas
    set length [dict get $tail l]

    set widths [dict create]
    set lows {}
    set highs {}
    set spread {}
    foreach point $points {
        lassign $point corner temperature
        set current [dict get $references $kind current $point]
        set vgs [diode_vgs $corner $temperature $diode_width $current]
        set per_um [unit_current $corner $temperature $vgs 1.0 {*}$finger]
        set narrow_per_um [unit_current $corner $temperature $vgs 1.0]
        set cancel [expr {2 * [dict get $rows $point cancel] / $per_um}]
        set needed [expr {2 * [dict get $rows $point needed] / $per_um}]
        set diode [tauvane::tables::at $corner $temperature $length diode id [expr {$current / $diode_width}]]
        set branch [tauvane::tables::at $corner $temperature $length [dict get $tail vds] vgs $vgs 0 {*}$finger]
        set sigma [expr {hypot([current_sigma [dict get $diode gm_id] $diode_width $length], \
            [current_sigma [dict get $branch gm_id] $cancel $length])}]
        if {$kind eq "loop"} {
            set sigma [expr {hypot($sigma, [loop_sigma $references $point $diode_width])}]
        }
        dict set widths $point [dict create per_um $per_um narrow_per_um $narrow_per_um \
            cancel $cancel needed $needed sigma $sigma]
        lappend lows [expr {$cancel * (1 - $sigmas * $sigma)}]
        lappend highs [expr {$cancel * (1 + $sigmas * $sigma)}]
        lappend spread $cancel
    }
    set low [tcl::mathfunc::min {*}$lows]
    set high [tcl::mathfunc::max {*}$highs]
    return [dict create widths $widths low $low high $high \
        span [expr {[tcl::mathfunc::max {*}$spread] / [tcl::mathfunc::min {*}$spread]}] \
        unit [expr {max([dict get $tail least_w], ($high - $low) / ($top - 2 * $margin - 1))}]]
}

# One sigma of the loop's current from the threshold mismatch of its two
# devices, by solving the loop again with that offset
proc tauvane::size::loop_sigma {references point diode_width} {
    variable mismatch
    variable tail
    lassign $point corner temperature
    set ratio [dict get $references loop ratio]
    set length [dict get $tail l]
    set offset [expr {hypot([dict get $mismatch vt] / sqrt($diode_width * $length), \
        [dict get $mismatch vt] / sqrt($ratio * $diode_width * $length))}]
    set resistance [rppd_value $corner $temperature [dict get $references loop length]]
    set nominal [dict get $references loop current $point]
    set shifted [loop_current $corner $temperature $diode_width $ratio $resistance $offset]
    return [expr {abs($shifted / $nominal - 1)}]
}

# Tap decoupling
#
# The devices at a point, from the generated tables: for one finger of the
# MOS capacitor its capacitance, the kit model's series resistance, its
# gate current and its channel conductance, and for cap_cmim the area and
# edge capacitance, solved from the two squares, and the resistance of one
# instance
proc tauvane::size::decoupling_devices {corner temperature} {
    variable decoupling
    variable decoupling_cache
    set key [list [tauvane::tables::path [dict get $decoupling mos_table]] \
        [tauvane::tables::path [dict get $decoupling mim_table]] $corner $temperature]
    if {[info exists decoupling_cache] && [dict exists $decoupling_cache $key]} {
        return [dict get $decoupling_cache $key]
    }
    set command tauvane::size::decoupling_devices
    set labels [list $corner [tauvane::tables::key_label $command temp $temperature]]

    lassign [tauvane::tables::load [dict get $decoupling mos_table] \
        {corner temp l finger_w ng c_f r_ohm ig_a gch_s} {corner temp} ng] path groups
    set rows [tauvane::tables::find $command $path $groups {corner temperature} $labels]
    if {[llength $rows] != 1} {
        error "$command: $path holds [llength $rows] MOS capacitors at $corner and $temperature C, not one"
    }
    set row [lindex $rows 0]
    foreach column {l finger_w} {
        if {abs([dict get $row $column] - [dict get $decoupling $column]) > 1e-9} {
            error "$command: $path holds a MOS capacitor of $column [dict get $row $column] um, not [dict get $decoupling $column] um"
        }
    }
    foreach column {c_f r_ohm ig_a gch_s} {
        if {!([dict get $row $column] > 0)} {
            error "$command: $path gives $column [dict get $row $column] at $corner and $temperature C, not a positive number"
        }
    }
    set fingers [dict get $row ng]
    set finger [dict create c [expr {[dict get $row c_f] / $fingers}] r [expr {[dict get $row r_ohm] * $fingers}] \
        leakage [expr {[dict get $row ig_a] / $fingers}] channel [expr {[dict get $row gch_s] / $fingers}]]

    lassign [tauvane::tables::load [dict get $decoupling mim_table] {corner temp side c_f r_ohm} {corner temp} side] path groups
    set rows [tauvane::tables::find $command $path $groups {corner temperature} $labels]
    if {[llength $rows] != 2} {
        error "$command: $path holds [llength $rows] sides of cap_cmim at $corner and $temperature C, not two"
    }
    lassign [lmap row $rows {dict get $row side}] small large
    lassign [lmap row $rows {dict get $row c_f}] c_small c_large
    set resistances [lsort -unique [lmap row $rows {dict get $row r_ohm}]]
    if {[llength $resistances] != 1 || !([lindex $resistances 0] > 0)} {
        error "$command: $path gives cap_cmim the resistances [join $resistances {, }] at $corner and $temperature C, not one positive value"
    }

    # c = area s^2 + edge 4 s at both sides
    set determinant [expr {$small ** 2 * 4 * $large - $large ** 2 * 4 * $small}]
    set area [expr {($c_small * 4 * $large - $c_large * 4 * $small) / $determinant}]
    set edge [expr {($small ** 2 * $c_large - $large ** 2 * $c_small) / $determinant}]
    if {!($area > 0) || $edge < 0} {
        error "$command: $path gives cap_cmim [format %.4g $area] F/um2 and [format %.4g $edge] F/um at $corner and $temperature C"
    }
    set mim [dict create area $area edge $edge r [lindex $resistances 0]]

    set result [dict create finger $finger mim $mim]
    dict set decoupling_cache $key $result
    return $result
}

# The planned decoupling of an array of columns by rows of square MIMs of a
# side, with the MOS capacitor's fingers in rows under them. Each MIM keeps
# its Metal5 enclosure, neighbours keep the bank's gap, and the fingers sit
# at the kit generator's pitch and height; the ring goes around the whole.
# Sizes in um.
proc tauvane::size::decoupling_layout {columns rows side} {
    variable decoupling
    dict with decoupling {}
    set enclosure [tauvane::rules::get mim.metal5_enc]
    set plate_inset [expr {$enclosure + [tauvane::rules::get gen.mim_contact]}]
    set gap [tauvane::rules::snap [expr {max([tauvane::rules::get metal.huge.space], \
        [tauvane::rules::get topmetal1.space] - 2 * $plate_inset, [tauvane::rules::get mim.space] - 2 * $enclosure)}]]
    set pitch [expr {$side + 2 * $enclosure + $gap}]
    set width [expr {$columns * $pitch - $gap}]
    set height [expr {$rows * $pitch - $gap}]

    set finger_pitch [expr {$l + 2 * [tauvane::rules::get gen.gate_to_contact]}]
    set row_height [expr {$finger_w + 2 * [tauvane::rules::get gen.top]}]
    set per_row [expr {int(floor(($width - 2 * [tauvane::rules::get gen.diff_edge]) / $finger_pitch + 1e-9))}]
    set finger_rows [expr {int(floor($height / $row_height + 1e-9))}]
    set border [expr {2 * ($ring_margin + $ring_width)}]
    return [dict create columns $columns rows $rows side $side count [expr {$columns * $rows}] \
        fingers [expr {max(0, $per_row) * $finger_rows}] per_row $per_row finger_rows $finger_rows \
        width [expr {$width + $border}] height [expr {$height + $border}] \
        area [expr {($width + $border) * ($height + $border)}]]
}

# The series resistance of one finger beyond the kit model's. The model is
# quasi-static, so the channel's resistance and the gate's are left out of
# it. Each is a line fed from both ends and adds a twelfth of its end-to-end
# resistance: the channel 1 / gch along the length, and the gate's
# silicided poly across the finger's width.
proc tauvane::size::finger_distributed {finger} {
    variable decoupling
    variable gate_rpsq
    if {![info exists gate_rpsq]} {
        set gate_rpsq [dict get [tauvane::inductor::stack [tauvane::inductor::itf_path] [dict get $decoupling gate_layer]] rpsq]
    }
    set channel [expr {1.0 / (12 * [dict get $finger channel])}]
    set gate [expr {$gate_rpsq * [dict get $decoupling finger_w] / [dict get $decoupling l] / 12}]
    return [dict create channel $channel gate $gate]
}

# The decoupling of a layout at a point: each branch as a series R and C,
# the gate current, and the whole as a series R and C at a frequency, also
# with the kit model's resistance alone, as ngspice gives it
proc tauvane::size::decoupling_values {layout corner temperature frequency} {
    set devices [decoupling_devices $corner $temperature]
    set finger [dict get $devices finger]
    set mim [dict get $devices mim]
    set fingers [dict get $layout fingers]
    set count [dict get $layout count]
    set side [dict get $layout side]
    set extra [finger_distributed $finger]
    set mos_r [expr {([dict get $finger r] + [dict get $extra channel] + [dict get $extra gate]) / $fingers}]
    set mos_c [expr {$fingers * [dict get $finger c]}]
    set mim_c [expr {$count * ([dict get $mim area] * $side ** 2 + [dict get $mim edge] * 4 * $side)}]
    set mim_r [expr {[dict get $mim r] / $count}]
    set branches [dict create mos [list $mos_r $mos_c] mim [list $mim_r $mim_c]]
    set model [dict create mos [list [expr {[dict get $finger r] / $fingers}] $mos_c] mim [list $mim_r $mim_c]]
    lassign [series_equivalent $branches $frequency] resistance capacitance
    lassign [series_equivalent $model $frequency] model_resistance
    return [dict create branches $branches leakage [expr {$fingers * [dict get $finger leakage]}] \
        resistance $resistance capacitance $capacitance model_resistance $model_resistance]
}

# Branches side by side as one series R and C at a frequency
proc tauvane::size::series_equivalent {branches frequency} {
    variable pi
    set impedance [complex_divide {1.0 0.0} [decoupling_admittance $branches $frequency]]
    return [list [lindex $impedance 0] [expr {-1.0 / (2 * $pi * $frequency * [lindex $impedance 1])}]]
}

# The admittance of the branches, each {R C} in series, side by side
proc tauvane::size::decoupling_admittance {branches frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set total {0.0 0.0}
    dict for {name branch} $branches {
        lassign $branch resistance capacitance
        set total [complex_add $total [complex_divide {1.0 0.0} [list $resistance [expr {-1.0 / ($omega * $capacitance)}]]]]
    }
    return $total
}

# The least capacitance of a layout over the points at f0
proc tauvane::size::decoupling_least {layout points f0} {
    set values [lmap point $points {list [dict get [decoupling_values $layout {*}$point $f0] capacitance] $point}]
    return [lindex [extreme least $values] 0]
}

# The least or greatest of a list of {value where}, the first of equals
proc tauvane::size::extreme {which pairs} {
    if {$pairs eq ""} {
        error "tauvane::size::extreme: no values"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        set value [lindex $pair 0]
        if {$which eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# The decoupling of least area whose least capacitance over the points holds
# the study's value. For each shape of the MIM array the least side that
# holds it is found by bisection on the generator's size step, since the
# capacitance grows with the side, and the shape of least area is kept.
proc tauvane::size::size_decoupling {points f0} {
    variable decoupling
    variable supply_return
    set target [dict get $supply_return least]
    set step [tauvane::rules::get gen.size_step]
    set least [expr {max([tauvane::capbank::least_side], [dict get $decoupling least_side])}]
    set lowest [expr {int(ceil($least / $step - 1e-6))}]
    set highest [expr {int(floor([tauvane::rules::get gen.mim_largest] / $step + 1e-6))}]
    set most [dict get $decoupling most_columns]
    set best {}
    for {set columns 1} {$columns <= $most} {incr columns} {
        for {set rows 1} {$rows <= $most} {incr rows} {
            if {max($columns, $rows) > [dict get $decoupling aspect] * min($columns, $rows)} {
                continue
            }
            set holds [list apply {{columns rows step points f0 target steps} {
                set layout [tauvane::size::decoupling_layout $columns $rows [expr {$steps * $step}]]
                expr {[dict get $layout fingers] > 0 && [tauvane::size::decoupling_least $layout $points $f0] >= $target}
            }} $columns $rows $step $points $f0 $target]
            if {![{*}$holds $highest]} {
                continue
            }
            set lower $lowest
            set upper $highest
            if {[{*}$holds $lower]} {
                set upper $lower
            }
            while {$upper - $lower > 1} {
                set middle [expr {($lower + $upper) / 2}]
                if {[{*}$holds $middle]} {
                    set upper $middle
                } else {
                    set lower $middle
                }
            }
            set layout [decoupling_layout $columns $rows [format %.2f [expr {$upper * $step}]]]
            if {$best eq "" || [dict get $layout area] < [dict get $best area] - 1e-6} {
                set best $layout
            }
        }
    }
    if {$best eq ""} {
        error "no decoupling of up to $most by $most cap_cmim of [tauvane::rules::get gen.mim_largest] um over its MOS capacitor holds [format %.4g $target] F at every point"
    }

    set values [dict create]
    foreach point $points {
        dict set values $point [decoupling_values $best {*}$point $f0]
    }
    lassign [extreme least [lmap point $points {list [dict get $values $point capacitance] $point}]] capacitance least_point
    lassign [extreme greatest [lmap point $points {list [dict get $values $point resistance] $point}]] resistance greatest_point
    set fingers [dict get $best fingers]
    set side [dict get $best side]
    dict with decoupling {}
    set sizes [dict create \
        mos [dict create w [expr {$fingers * $finger_w}] l $l ng $fingers] \
        mim [dict create w $side l $side count [dict get $best count]] \
        capacitance $capacitance resistance $resistance area_um2 [dict get $best area]]
    return [list $sizes [dict create layout $best points $values least_point $least_point greatest_point $greatest_point]]
}

# Common-mode resonance
#
# X and Y together, with the spiral's halves side by side from both nodes
# to the tap and the tap returned to ground through the connection and its
# decoupling, in parallel with the rail. The state's decoupling holds the
# tap's branches at its point, each {R C}; with none the tap has the rail
# alone. A resonance is where the susceptance of the tied nodes crosses
# zero going up.
proc tauvane::size::common_admittance {state rail frequency} {
    variable pi
    variable supply_return
    set omega [expr {2 * $pi * $frequency}]
    dict with state {}
    lassign [filter_resonator $state 0.0 $frequency] branch node load_x load_y
    lassign [spiral_admittances $model $temperature $frequency] spiral_branch spiral_node
    set halves [spiral_common $model $temperature $frequency]
    set metal [list 0.0 [expr {$omega * [dict get $model C_ox] / 4}]]
    set others [complex_add [complex_subtract $node $spiral_node] $metal]
    set rail_impedance [list 0.0 [expr {$omega * $rail}]]
    set tap $rail_impedance
    if {[dict size $decoupling] > 0} {
        set local [complex_add [list 0.0 [expr {$omega * [dict get $supply_return connection]}]] \
            [complex_divide {1.0 0.0} [decoupling_admittance $decoupling $frequency]]]
        set tap [complex_divide [complex_multiply $local $rail_impedance] [complex_add $local $rail_impedance]]
    }
    set path [complex_divide {1.0 0.0} [complex_add $halves $tap]]
    return [complex_add [complex_add [complex_scale $others 2] [complex_add $load_x $load_y]] $path]
}

# The spiral's halves side by side in the common mode, from X and Y tied to
# the tap. Each half is its own resistance, its ladder of the skin effect at
# the frequency and the temperature, and its inductance less the coupling to
# the other half, whose current runs the other way round the turns.
proc tauvane::size::spiral_common {model temperature frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set scale [tauvane::inductor::temperature_scale $temperature]
    set admittance {0.0 0.0}
    foreach side {la lb} {
        set share [expr {([dict get $model R_$side] - [dict get $model V_$side]) / [dict get $model R_metal]}]
        set half [list [expr {[dict get $model R_$side] * $scale}] \
            [expr {$omega * [dict get $model L_half] * (1 - [dict get $model k])}]]
        foreach section [dict get $model sections] {
            set resistance [list [expr {[dict get $section R] * $share * $scale}] 0.0]
            set reactance [list 0.0 [expr {$omega * [dict get $section L] * $share}]]
            set half [complex_add $half [complex_divide [complex_multiply $resistance $reactance] \
                [complex_add $resistance $reactance]]]
        }
        set admittance [complex_add $admittance [complex_divide {1.0 0.0} $half]]
    }
    return [complex_divide {1.0 0.0} $admittance]
}

# Every resonance from f0/2 to 20 f0, found in a scan of 400 logarithmic
# steps and each refined by bisection
proc tauvane::size::common_resonances {state rail f0} {
    variable search
    set count 400
    set start [expr {$f0 / 2}]
    set ratio [expr {40.0 ** (1.0 / $count)}]
    set previous [lindex [common_admittance $state $rail $start] 1]
    set frequency $start
    set found {}
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$start * $ratio ** $k}]
        set value [lindex [common_admittance $state $rail $next] 1]
        if {$previous < 0 && $value >= 0} {
            set lower $frequency
            set upper $next
            for {set step 0} {$step < [dict get $search steps]} {incr step} {
                set middle [expr {sqrt($lower * $upper)}]
                if {[lindex [common_admittance $state $rail $middle] 1] < 0} {
                    set lower $middle
                } else {
                    set upper $middle
                }
            }
            lappend found [expr {sqrt($lower * $upper)}]
        }
        set previous $value
        set frequency $next
    }
    return $found
}

# One resonator's state in the check, at a point, position and code
proc tauvane::size::common_state {base positions devices side layout decoupling point position code} {
    lassign $point corner temperature
    set state [point_state $base $positions $position $corner $temperature $side \
        [dict get $layout fixed $position] $code]
    dict set state pair [dict get $devices $point]
    dict set state decoupling [dict get $decoupling points $point branches]
    return $state
}

# The lowest resonance over the check's cases, and the lowest of the
# highest resonance of each case. Where a case has two, the lower one is
# the rail's inductance against the tap's decoupling and the higher one the
# nodes' capacitance against the spiral's halves.
proc tauvane::size::common_mode {base positions devices points side layout decoupling f0} {
    set bank [bank_options]
    variable supply_return
    set top [expr {(1 << [dict get $bank bits]) - 1}]
    set cases {}
    foreach point $points {
        foreach position {end middle} {
            foreach code [list 0 $top] {
                set state [common_state $base $positions $devices $side $layout $decoupling $point $position $code]
                foreach rail [dict get $supply_return rails] {
                    set found [common_resonances $state $rail $f0]
                    if {$found eq ""} {
                        error "the common mode [place {*}$point $position $code] with [format %g [expr {$rail * 1e9}]] nH of rail has no resonance from [format %.4g [expr {$f0 / 2}]] to [format %.4g [expr {20 * $f0}]] Hz"
                    }
                    lappend cases [list $found [list {*}$point $position $code $rail]]
                }
            }
        }
    }
    lassign [extreme least [lmap case $cases {list [lindex $case 0 0] $case}]] lowest worst
    lassign [extreme least [lmap case $cases {list [lindex $case 0 end] [lindex $case 1]}]] spiral spiral_where
    return [dict create frequency $lowest ratio [expr {$lowest / $f0}] where [lindex $worst 1] crossings [lindex $worst 0] \
        spiral [dict create frequency $spiral ratio [expr {$spiral / $f0}] where $spiral_where]]
}

# The resonances of one case of a sizing's check, as the check finds them,
# or with other decoupling branches at the tap, none for the rail alone
proc tauvane::size::common_figures {sizing point position code rail args} {
    set base [dict create model [dict get $sizing model] pair_options [dict get $sizing pair]]
    set state [common_state $base [dict get $sizing positions] [dict get $sizing devices] [dict get $sizing side] \
        [dict get $sizing layout] [dict get $sizing decoupling_figures] $point $position $code]
    if {[llength $args] == 1} {
        dict set state decoupling [lindex $args 0]
    } elseif {[llength $args] > 1} {
        error "tauvane::size::common_figures: at most one set of decoupling branches, not '$args'"
    }
    return [common_resonances $state $rail [dict get $sizing f0]]
}

# Supply current
#
# The filter's S21 at one frequency, for resonator commands of the ends
# and the middle. The chain runs from port to port through C01, resonator
# 1, C12, resonator 2, C12, resonator 3 and C01. Each resonator enters as
# its admittance at X, so its command must leave X unloaded and put only
# the balancing capacitor on Y, because the chain itself carries the
# coupling capacitors that the rest of the sizing puts on X as loads. The
# inverters are MIMs and scale with the corner as the other MIMs do.
proc tauvane::size::filter_s21 {ends middle coupling scale z0 frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set input [list 0.0 [expr {-1.0 / ($omega * $scale * [dict get $coupling C01])}]]
    set between [list 0.0 [expr {-1.0 / ($omega * $scale * [dict get $coupling C12])}]]
    set end [input_admittance $ends $frequency]
    set centre [input_admittance $middle $frequency]
    set chain {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    foreach {kind value} [list series $input shunt $end series $between shunt $centre \
            series $between shunt $end series $input] {
        set chain [chain_step $chain $kind $value]
    }
    lassign $chain a b c d
    set sum [complex_add [complex_add $a $d] \
        [complex_add [complex_scale $b [expr {1.0 / $z0}]] [complex_scale $c $z0]]]
    return [complex_divide {2.0 0.0} $sum]
}

# A chain matrix {a b c d} followed by a series impedance or a shunt
# admittance
proc tauvane::size::chain_step {chain kind value} {
    lassign $chain a b c d
    if {$kind eq "series"} {
        return [list $a [complex_add [complex_multiply $a $value] $b] \
            $c [complex_add [complex_multiply $c $value] $d]]
    }
    return [list [complex_add $a [complex_multiply $b $value]] $b \
        [complex_add $c [complex_multiply $d $value]] $d]
}

proc tauvane::size::filter_gain {ends middle coupling scale z0 frequency} {
    set magnitude [complex_magnitude [filter_s21 $ends $middle $coupling $scale $z0 $frequency]]
    if {!($magnitude > 0) || !($magnitude < Inf)} {
        error "the filter's S21 at [format %.4g $frequency] Hz is '$magnitude'"
    }
    return [expr {20 * log10($magnitude)}]
}

# The peak of S21 in dB and its frequency: a scan of the window around f0,
# then a golden-section search between the neighbours of the scan's
# highest point. A highest point on the window's edge is no peak.
proc tauvane::size::filter_peak {ends middle coupling scale z0 f0} {
    variable peak_search
    dict with peak_search {}
    set gain [list tauvane::size::filter_gain $ends $middle $coupling $scale $z0]
    set step [expr {($high - $low) * $f0 / ($points - 1)}]
    set best -Inf
    set index -1
    for {set k 0} {$k < $points} {incr k} {
        set value [{*}$gain [expr {$low * $f0 + $k * $step}]]
        if {$value > $best} {
            set best $value
            set index $k
        }
    }
    if {$index <= 0 || $index >= $points - 1} {
        error "the filter's S21 is highest at the edge of the window, [format %.4g [expr {$low * $f0 + $index * $step}]] Hz"
    }

    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set lower [expr {$low * $f0 + ($index - 1) * $step}]
    set upper [expr {$lower + 2 * $step}]
    set left [expr {$upper - $ratio * ($upper - $lower)}]
    set right [expr {$lower + $ratio * ($upper - $lower)}]
    set left_value [{*}$gain $left]
    set right_value [{*}$gain $right]
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$left_value > $right_value} {
            set upper $right
            set right $left
            set right_value $left_value
            set left [expr {$upper - $ratio * ($upper - $lower)}]
            set left_value [{*}$gain $left]
        } else {
            set lower $left
            set left $right
            set left_value $right_value
            set right [expr {$lower + $ratio * ($upper - $lower)}]
            set right_value [{*}$gain $right]
        }
    }
    set frequency [expr {($lower + $upper) / 2}]
    return [dict create peak [{*}$gain $frequency] frequency $frequency]
}

# One device of the pair at a current, with its source at the supply less
# its vgs, in the passes of settled_pair
proc tauvane::size::pair_at {corner temperature pair current} {
    return [settled_pair $corner $temperature $pair [list apply {{current vsb} {set current}} $current] \
        " and [format %.4g $current] A"]
}

# The filter's peak at a point and Q code. The filter dict holds the
# sizing's parts; the three pairs share the code, so each device carries
# half of a tail of base + code units.
proc tauvane::size::code_peak {filter point code} {
    variable mim
    lassign $point corner temperature
    set tail [expr {([dict get $filter base] + $code) * [dict get $filter unit_current $point]}]
    set device [pair_at $corner $temperature [dict get $filter pair_options] [expr {$tail / 2}]]
    set states {}
    foreach position {end middle} {
        set state [point_state [dict get $filter base_state] [dict get $filter positions] $position \
            $corner $temperature [dict get $filter side] [dict get $filter fixed $position] \
            [dict get $filter codes $point]]
        dict set state pair $device
        dict set state load_x 0.0
        lappend states [list tauvane::size::filter_resonator $state 0.0]
    }
    return [filter_peak {*}$states [dict get $filter coupling] [dict get $mim scale $corner] \
        [dict get $filter z0] [dict get $filter f0]]
}

# The 0 dB code of a point, the highest Q code whose peak S21 is at most
# 0 dB, as the calibration keeps it. The search starts from a first code
# and steps down while the peak is above 0 dB, then up while the next
# code's peak is not. Below the onset the peak rises with the code, so a
# peak that does not rise stops the sizing.
proc tauvane::size::zero_db_code {filter point first} {
    lassign [code_limits] top
    lassign $point corner temperature
    set code [expr {min($top, max(0, $first))}]
    set peaks [dict create $code [code_peak $filter $point $code]]
    while {[dict get $peaks $code peak] > 0} {
        if {$code == 0} {
            error "no Q code gives a peak S21 of 0 dB or less at $corner and $temperature C: code 0 gives [format %+.3f [dict get $peaks 0 peak]] dB"
        }
        incr code -1
        dict set peaks $code [code_peak $filter $point $code]
    }
    while {$code < $top} {
        set next [expr {$code + 1}]
        dict set peaks $next [code_peak $filter $point $next]
        if {[dict get $peaks $next peak] > 0} {
            break
        }
        set code $next
    }

    set tried [lsort -integer [dict keys $peaks]]
    foreach lower [lrange $tried 0 end-1] upper [lrange $tried 1 end] {
        if {!([dict get $peaks $upper peak] > [dict get $peaks $lower peak])} {
            error "the filter's peak S21 at $corner and $temperature C does not rise from Q code $lower to $upper: [format %+.3f [dict get $peaks $lower peak]] and [format %+.3f [dict get $peaks $upper peak]] dB"
        }
    }
    return [dict create code $code peak [dict get $peaks $code peak] \
        frequency [dict get $peaks $code frequency] peaks $peaks]
}

# The supply current at a point and Q code: the three tails, the
# reference's branches and the gate current of the three taps' MOS
# capacitors
proc tauvane::size::supply_parts {filter point code} {
    set tails [expr {3 * ([dict get $filter base] + $code) * [dict get $filter unit_current $point]}]
    set reference [dict get $filter reference $point]
    set leakage [dict get $filter leakage $point]
    return [dict create tails $tails reference $reference leakage $leakage \
        current [expr {$tails + $reference + $leakage}]]
}

# The greatest supply current over the points and its point, from the
# currents by point. A point without a current, or with one that is no
# positive number, is an error.
proc tauvane::size::largest_current {points currents} {
    set pairs {}
    foreach point $points {
        if {![dict exists $currents $point]} {
            error "tauvane::size::largest_current: no supply current at [join $point { and }] C"
        }
        set value [dict get $currents $point]
        if {![string is double -strict $value] || !($value > 0) || !($value < Inf)} {
            error "tauvane::size::largest_current: the supply current at [join $point { and }] C is '$value', not a positive number"
        }
        lappend pairs [list $value $point]
    }
    return [extreme greatest $pairs]
}

# 1 if a supply current is at most the sizing's aim, else 0
proc tauvane::size::current_holds {current} {
    variable targets
    if {![string is double -strict $current] || !($current >= 0) || !($current < Inf)} {
        error "tauvane::size::current_holds: the supply current '$current' is not a number of A"
    }
    return [expr {$current <= [dict get $targets idd]}]
}

# The command
#
# tauvane::size bpf3 -f0 1.55e9 -bw 0.05 prints the sizing as tables and
# returns it as a dict.
proc tauvane::size {design args} {
    if {$design ne "bpf3"} {
        error "tauvane::size: the only design is bpf3, not '$design'"
    }
    set sizing [size::run tauvane::size $args]
    puts [size::report $sizing]
    return $sizing
}

# The sizing of bpf3 from a command's options -f0 and -bw, with errors that
# name the command and the option
proc tauvane::size::run {command arguments} {
    set values [dict create f0 1.55e9 bw 0.05]
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, not '$arguments'"
    }
    foreach {option value} $arguments {
        if {$option ni {-f0 -bw}} {
            error "$command: unknown option $option (known: -bw, -f0)"
        }
        dict set values [string range $option 1 end] [number $command $option $value]
    }
    set typed [dict create f0 1.55e9 bw 0.05]
    foreach {option value} $arguments {
        dict set typed [string range $option 1 end] $value
    }
    dict with values {}
    if {!($f0 > 0)} {
        error "$command: option -f0 must be a positive frequency in Hz, not '[dict get $typed f0]'"
    }
    if {!($bw > 0)} {
        error "$command: option -bw must be a positive fractional bandwidth, not '[dict get $typed bw]'"
    }

    # A resonator or pair that no value can tune is a design out of reach
    if {[catch {bpf3 $f0 $bw} sizing options]} {
        if {[dict get $options -errorcode] eq {TAUVANE REACH}} {
            error "$command: the sizing cannot reach -f0 [dict get $typed f0] and -bw [dict get $typed bw]: $sizing"
        }
        if {[string match "tauvane::size: *" $sizing]} {
            set sizing $command:[string range $sizing [string length tauvane::size:] end]
        }
        return -options $options $sizing
    }
    return $sizing
}

# Tables of the sizing, in Markdown
proc tauvane::size::report {sizing} {
    variable pi
    variable targets
    variable supply_return
    dict with sizing {}
    set lines {}
    set mhz [format %.1f [expr {$f0 / 1e6}]]
    lappend lines "# Sizing of bpf3 at $mhz MHz and [format %g [expr {$bw * 100}]] % ripple bandwidth" ""

    lappend lines "## Prototype and inverters" "" "| Figure | Value |" "|---|---|"
    lassign $g g0 g1 g2 g3 g4
    lappend lines "| g1, g2, g3 | [format %.4f $g1], [format %.4f $g2], [format %.4f $g3] |" \
        "| unloaded Q for [dict get $targets loss_db] dB of loss | [format %.1f $q_target] |" \
        "| b_X of the ideal resonators | [format %.2f [expr {[dict get $ideal end b_x] * 1e3}]] mS |" \
        "| b_X as built, ends and middle | [format %.2f [expr {[lindex $slopes 0] * 1e3}]] mS, [format %.2f [expr {[lindex $slopes 1] * 1e3}]] mS |" \
        "| C01 | [fF [dict get $coupling C01]] |" \
        "| C01 as a shunt | [fF [dict get $coupling C01_shunt]] |" \
        "| C12 | [fF [dict get $coupling C12]] |" \
        "| balancing capacitor, ends and middle | [fF [expr {[dict get $coupling C01_shunt] + [dict get $coupling C12]}]], [fF [expr {2 * [dict get $coupling C12]}]] |" \
        "| tank capacitance of the ideal resonators, ends and middle | [fF [dict get $ideal end C_tank]], [fF [dict get $ideal middle C_tank]] |" ""

    lappend lines "## Spiral" "" "| Temperature | L | R | Q |" "|---|---|---|---|"
    foreach temperature {-40 27 80} {
        set impedance [tauvane::inductor::differential $model $f0 $temperature]
        lassign $impedance resistance reactance
        lappend lines "| $temperature C | [format %.3f [expr {$reactance / (2 * $pi * $f0) * 1e9}]] nH | [format %.3f $resistance] ohm | [format %.2f [expr {$reactance / $resistance}]] |"
    }
    lappend lines ""

    lappend lines "## f0 bank" "" "| Figure | Value |" "|---|---|"
    lappend lines "| unit MIM | [format %.2f $side] um square, [fF $unit_mim] at tt |" \
        "| fixed MIM, ends and middle | [fF [dict get $layout fixed end]], [fF [dict get $layout fixed middle]] |" \
        "| capacitance step across X and Y at tt | [fF [dict get $layout step]] |" \
        "| codes needed over the points | [format %.2f [dict get $layout low]] to [format %.2f [dict get $layout high]] |" \
        "| codes to spare at the nearer end | [format %.2f [dict get $layout spare]], for a tank capacitance [format %.1f [expr {[dict get $layout allowance] * 100}]] % off |" \
        "| largest f0 step | [format %.3f $worst_step] %, [place {*}[dict get $steps where]] |" ""

    lappend lines "## Loss and the pair" "" \
        "| Point | f code | spiral | bank | drains | Q without the pair | gm/ID | source | current at -3 dB | current at cancellation |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach point $points {
        set row [dict get $rows $point]
        lappend lines "| [lindex $point 0] [lindex $point 1] C | [dict get $row code] | [mS [dict get $row spiral]] | [mS [dict get $row bank]] | [mS [dict get $row drains]] | [format %.2f [dict get $row q_unloaded]] | [format %.2f [dict get $row gm_id]] | [format %.3f [dict get $row cancel_vsb]] V | [mA [dict get $row needed]] | [mA [dict get $row cancel]] |"
    }
    lappend lines "" "The source is the pair's, the tail node, at cancellation, and gm/ID and the drains are taken there." ""

    lappend lines "## Reference and Q mirror" "" "| Figure | Plain rppd | Constant-gm loop |" "|---|---|---|"
    set lifts [lmap point $points {expr {[dict get $references loop current $point] \
        * [rppd_value {*}$point [dict get $references loop length]]}}]
    lappend lines "| rppd length | [dict get $references plain length] um | [dict get $references loop length] um |" \
        "| wide device's source over the points | | [format %.0f [expr {[tcl::mathfunc::min {*}$lifts] * 1e3}]] to [format %.0f [expr {[tcl::mathfunc::max {*}$lifts] * 1e3}]] mV |" \
        "| tail span over the points | [format %.2f [dict get $choices plain span]] | [format %.2f [dict get $choices loop span]] |" \
        "| unit width in the first pass, at the tables' 4 um fingers | [format %.3f [lindex [dict get $choices plain passes] 0]] um | [format %.3f [lindex [dict get $choices loop passes] 0]] um |" \
        "| unit width at its own fingers | [format %.3f [dict get $choices plain unit_w]] um | [format %.3f [dict get $choices loop unit_w]] um |" \
        "| base | [dict get $choices plain base] | [dict get $choices loop base] |" \
        "| least codes to spare at 3 sigma, bottom and top | [format %.1f [dict get $choices plain margin_low]], [format %.1f [dict get $choices plain margin_high]] | [format %.1f [dict get $choices loop margin_low]], [format %.1f [dict get $choices loop margin_high]] |" ""
    lappend lines "The sizing takes the [expr {$reference eq "loop" ? "constant-gm loop" : "plain rppd"}]." ""
    lappend lines "| Point | reference | unit current | per um over 4 um fingers | Q code at -3 dB | at cancellation | 3 sigma |" "|---|---|---|---|---|---|---|"
    foreach point $points {
        set codes [dict get $mirror codes $point]
        lappend lines "| [lindex $point 0] [lindex $point 1] C | [format %.1f [expr {[dict get $references $reference current $point] * 1e6}]] uA | [format %.2f [expr {[dict get $mirror unit_current $point] * 1e6}]] uA | [format %+.1f [expr {([dict get $codes per_um] / [dict get $codes narrow_per_um] - 1) * 100}]] % | [format %.1f [dict get $codes needed]] | [format %.1f [dict get $codes cancel]] | [format %.1f [expr {3 * [dict get $codes sigma] * ([dict get $codes cancel] + [dict get $mirror base])}]] |"
    }
    lappend lines ""

    lappend lines "## Tap decoupling" "" "| Figure | Value |" "|---|---|"
    set tap [dict get $decoupling_figures layout]
    lappend lines "| MOS capacitor | sg13_lv_nmos, w = [format %g [dict get $decoupling mos w]] um, l = [format %g [dict get $decoupling mos l]] um, ng = [dict get $decoupling mos ng], in [dict get $tap finger_rows] rows of [dict get $tap per_row] fingers |" \
        "| MIMs above it | [dict get $decoupling mim count] cap_cmim of [format %.2f [dict get $decoupling mim w]] um square, [dict get $tap columns] by [dict get $tap rows] |" \
        "| footprint with the ring | [format %.1f [dict get $tap width]] um by [format %.1f [dict get $tap height]] um, [format %.0f [dict get $decoupling area_um2]] um2 |" \
        "| least capacitance at f0 | [pF [dict get $decoupling capacitance]], at [join [dict get $decoupling_figures least_point] " "] C |" \
        "| greatest series resistance at f0 | [format %.4f [dict get $decoupling resistance]] ohm, at [join [dict get $decoupling_figures greatest_point] " "] C |" ""
    lappend lines "| Point | MOS | MIMs | capacitance | resistance | of it the kit model's | gate current |" "|---|---|---|---|---|---|---|"
    foreach point $points {
        set values [dict get $decoupling_figures points $point]
        lassign [dict get $values branches mos] - mos_c
        lassign [dict get $values branches mim] - mim_c
        lappend lines "| [lindex $point 0] [lindex $point 1] C | [pF $mos_c] | [pF $mim_c] | [pF [dict get $values capacitance]] | [format %.4f [dict get $values resistance]] ohm | [format %.4f [dict get $values model_resistance]] ohm | [format %.2f [expr {[dict get $values leakage] * 1e6}]] uA |"
    }
    lappend lines "" "The resistance adds to the kit model's the channel's and the gate's, a twelfth of each end to end, which the quasi-static model leaves out." ""

    lappend lines "## Supply current" "" \
        "| Point | f code | 0 dB code | cancelling code | peak S21 | at | peak at each code searched | tails | reference | gate current | supply current |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach point $points {
        set values [dict get $idd points $point]
        set searched [lmap code [lsort -integer [dict keys [dict get $values peaks]]] {
            format "%d: %+.2f" $code [dict get $values peaks $code peak]
        }]
        lappend lines "| [lindex $point 0] [lindex $point 1] C | [dict get $rows $point code] | [dict get $values code] | [format %.1f [dict get $mirror codes $point cancel]] | [format %+.2f [dict get $values peak]] dB | [format %.1f [expr {[dict get $values frequency] / 1e6}]] MHz | [join $searched {, }] dB | [mA [dict get $values tails]] | [mA [dict get $values reference]] | [format %.1f [expr {[dict get $values leakage] * 1e6}]] uA | [mA [dict get $values current]] |"
    }
    lappend lines "" "The 0 dB code is the highest Q code at which the peak S21 of the three resonators, coupled between the ports at the point's f code, is at most 0 dB. The cancelling code is the one that cancels the loss of a lone end resonator." ""

    lappend lines "## Checks" "" "| Check | Figure | Bound |" "|---|---|---|"
    lappend lines "| supply current, the largest over the points, at [lindex [dict get $idd point] 0] and [lindex [dict get $idd point] 1] C and its 0 dB code [dict get $idd code] | [mA [dict get $idd current]] | at most [mA [dict get $targets idd]] |" \
        "| Q codes to spare at the bottom | [format %.1f [dict get $mirror margin_low]] | at least [dict get $targets code_margin] |" \
        "| Q codes to spare at the top | [format %.1f [dict get $mirror margin_high]] | at least [dict get $targets code_margin] |" \
        "| largest f0 step | [format %.3f $worst_step] % | under [dict get $targets step_pct] % |" \
        "| tap decoupling, least over the points | [pF [dict get $decoupling capacitance]] | at least [pF [dict get $supply_return least]] |" \
        "| common-mode resonance, the lowest | [format %.2f [dict get $common ratio]] f0, [place {*}[lrange [dict get $common where] 0 3]] and [format %g [expr {[lindex [dict get $common where] 4] * 1e9}]] nH of rail | above [dict get $targets cm_ratio] f0 |" \
        "| common-mode resonance of the spiral's halves | [format %.2f [dict get $common spiral ratio]] f0, [place {*}[lrange [dict get $common spiral where] 0 3]] and [format %g [expr {[lindex [dict get $common spiral where] 4] * 1e9}]] nH of rail | above [dict get $targets cm_ratio] f0 |"
    return [join $lines \n]
}

# Where a figure was found: corner, temperature, position and code
proc tauvane::size::place {corner temperature position code} {
    set resonator [expr {$position eq "end" ? "an end resonator" : "the middle resonator"}]
    return "at $corner and $temperature C, $resonator, code $code"
}

proc tauvane::size::pF {value} {
    return "[format %.2f [expr {$value * 1e12}]] pF"
}

proc tauvane::size::fF {value} {
    return "[format %.1f [expr {$value * 1e15}]] fF"
}

proc tauvane::size::mS {value} {
    return "[format %.3f [expr {$value * 1e3}]] mS"
}

proc tauvane::size::mA {value} {
    return "[format %.3f [expr {$value * 1e3}]] mA"
}
