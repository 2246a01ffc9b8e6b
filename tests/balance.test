# Tests of checks/balance.py

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases balance]
set check [file join $root checks balance.py]

# Exit status and output of one run; a run that does not start is an error
proc balance {args} {
    global check
    if {[catch {exec [python] $check {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc case {name} {
    global cases
    return [file join $cases $name.spice]
}

# Net lines as net, fF, um2 and um
proc nets {output} {
    set result {}
    foreach {- net farads area perimeter} [regexp -all -inline -line \
            {^(\S+) ([\d.]+) fF, diffusion area ([\d.]+) um2, perimeter ([\d.]+) um$} $output] {
        lappend result $net $farads $area $perimeter
    }
    return $result
}

proc capacitance {output} {
    return [lmap {net farads area perimeter} [nets $output] {list $net $farads}]
}

proc coupling {output} {
    if {![regexp -line {^coupling \S+ \S+ ([\d.]+) fF$} $output - farads]} {
        error "no coupling line in:\n$output"
    }
    return $farads
}

proc difference {output} {
    if {![regexp -line {^difference ([\d.]+) % of the mean, limit (\S+) %$} $output - percent limit]} {
        error "no difference line in:\n$output"
    }
    return [list $percent $limit]
}

proc verdict {output} {
    return [lindex [split [string trim $output] \n] end]
}

# Limits

test balance-balanced {equal wiring on d1 and d2 passes} -body {
    lassign [balance [case balanced]] status output
    list $status [capacitance $output] [coupling $output] [difference $output] [verdict $output]
} -result [list 0 {{d1 10.000} {d2 10.000}} 5.000 {0.000 2} \
    "PASS [case balanced]: d1 10.000 fF, d2 10.000 fF, difference 0.000 % within 2 %"]

foreach {name values percent} {
    d1_past {{d1 10.203} {d2 10.000}} 2.010
    d2_past {{d1 10.000} {d2 10.203}} 2.010
} {
    test balance-$name "$name, just past the limit, fails and names the netlist and both values" -body {
        lassign [balance [case $name]] status output
        list $status [capacitance $output] [difference $output] [verdict $output]
    } -result [list 1 $values [list $percent 2] \
        "FAIL [case $name]: [join [lmap pair $values {format {%s %s fF} {*}$pair}] {, }], difference $percent % over the limit of 2 %"]
}

foreach {name values} {
    d1_inside {{d1 10.200} {d2 10.000}}
    d2_inside {{d1 10.000} {d2 10.200}}
} {
    test balance-$name "$name, just inside the limit, passes" -body {
        lassign [balance [case $name]] status output
        list $status [capacitance $output] [difference $output] [string range [verdict $output] 0 3]
    } -result [list 0 $values {1.980 2} PASS]
}

test balance-nets-swapped {naming the nets in the other order gives the same result} -body {
    lassign [balance [case d1_past] --nets d2 d1] status output
    list $status [capacitance $output] [difference $output]
} -result {1 {{d2 10.000} {d1 10.203}} {2.010 2}}

test balance-limit-option {a wider limit lets the case past 2 % pass} -body {
    lassign [balance [case d1_past] --limit-pct 2.1] status output
    list $status [difference $output] [string range [verdict $output] 0 3]
} -result {0 {2.010 2.1} PASS}

# Coupling between the two nets

test balance-coupling-excluded {the capacitors between d1 and d2 are left out, and the case fails} -body {
    lassign [balance [case coupling]] status output
    set values [lmap pair [capacitance $output] {lindex $pair 1}]
    lassign $values first second
    set shared [coupling $output]

    # By hand, with the coupling added to both nets the case would pass
    set with [expr {abs($first - $second) / (($first + $second) / 2 + $shared) * 100}]
    list $status $values $shared [expr {$with <= 2}] [difference $output]
} -result {1 {10.000 10.300} 5.000 1 {2.956 2}}

# Values

test balance-suffix-pair {26.5644f and 2.65644e-14 read as the same capacitance} -body {
    lassign [balance [case suffix_pair]] status output
    list $status [capacitance $output] [format %.3f [expr {26.5644e-15 * 1e15}]]
} -result {0 {{d1 26.564} {d2 26.564}} 26.564}

test balance-suffixes {1 fF written with every suffix, in both cases, sums to 8 fF} -body {
    lassign [balance [case suffixes]] status output
    list $status [capacitance $output] [coupling $output]
} -result {0 {{d1 8.000} {d2 8.000}} 0.000}

# Diffusion

test balance-diffusion {diffusion is summed over the first and third terminals in both orders} -body {
    lassign [balance [case diffusion]] status output
    nets $output
} -result [list \
    d1 10.000 [format %.3f [expr {1.7 + 1.2 + 0.1 + 0.2}]] [format %.3f [expr {10.68 + 8.4 + 1 + 2}]] \
    d2 10.000 [format %.3f [expr {2 + 0.25}]] [format %.3f [expr {12 + 1.5}]]]

# Inputs that must fail

foreach {name options pattern} {
    missing        {}              {cannot read the netlist (No such file or directory)}
    empty          {}              {the netlist is empty}
    comments_only  {}              {no .subckt in the netlist}
    no_subckt      {}              {line 2: 'Cw0' outside the .subckt}
    no_ends        {}              {.subckt no_ends has no .ends}
    two_cells      {}              {line 5: a second .subckt, but the check needs one flat cell}
    garbled        {}              {line 4: cannot read the value '1.2.3f'}
    suffix_unknown {}              {line 4: unknown suffix 'fF' in '10fF'}
    negative       {}              {line 6: capacitor Cw3 is negative (-4e-15)}
    unknown_line   {}              {line 7: cannot read 'R0 d2 d2.n1 12.5'}
    self           {}              {line 5: capacitor Cw2 has both ends on d1}
    multiplier     {}              {line 3: device X0 has a multiplier m, which the check does not take}
    no_capacitor   {}              {net d2 has no capacitor other than to d1}
    zero           {}              {d1 and d2 have no wiring capacitance to compare}
    balanced       {--nets d1 d3}  {net d3 is not in the netlist}
} {
    test balance-fails-$name "$name [join $options] fails with the netlist named" -body {
        lassign [balance [case $name] {*}$options] status output
        list $status [verdict $output]
    } -result [list 1 "FAIL [case $name]: $pattern"]
}

test balance-missing-absent {the missing netlist is not in the cases} -body {
    file exists [case missing]
} -result 0

foreach {name options pattern} {
    limit-garbled  {--limit-pct 2x}  {--limit-pct must be a number of 0 or more, not '2x'}
    limit-negative {--limit-pct=-1}  {--limit-pct must be a number of 0 or more, not '-1'}
    nets-twice     {--nets d1 d1}    {--nets names d1 twice}
} {
    test balance-fails-$name "$options fails" -body {
        lassign [balance [case balanced] {*}$options] status output
        list $status [verdict $output]
    } -result [list 1 "FAIL balance: $pattern"]
}

test balance-fails-one-net {one net after --nets fails} -body {
    lassign [balance [case balanced] --nets d1] status output
    list $status [string match {FAIL balance: *} [verdict $output]]
} -result {1 1}

cleanupTests
