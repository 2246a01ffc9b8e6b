# Tests of the filter Q against the reference filter's stated Q

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set fixture [file join $root tests fixtures paper_q.txt]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tauvane-paper-q-[pid]]
file mkdir $scratch

# Fixture reader
#
# Every line is a comment, blank, or key = value with a positive plain
# decimal. The values are returned as written, so that the stated Q keeps
# its digits.
proc read_fixture {path} {
    set keys {centre_frequency_hz bandwidth_3db_hz stated_q}
    if {![file exists $path]} {
        error "no fixture at $path"
    }
    set result {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line - key value]} {
            error "$path: line $number is no key = value: $line"
        }
        if {$key ni $keys} {
            error "$path: line $number has the unknown key $key"
        }
        if {[dict exists $result $key]} {
            error "$path: line $number gives $key a second time"
        }
        if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || !($value > 0 && $value < Inf)} {
            error "$path: line $number gives $key '$value', which is no positive number"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
    }
    return $result
}

# 1 if q rounds to the stated text at its digits after the point
proc agrees {q stated} {
    set digits [expr {[regexp {\.([0-9]+)} $stated - fraction] ? [string length $fraction] : 0}]
    return [expr {[format %.*f $digits $q] eq $stated}]
}

proc write_fixture {name text} {
    global scratch
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The paper's Q

test paper-q-fixture {the fixture gives 1.53 GHz, 47.4 MHz and Q 32.3} -body {
    read_fixture $fixture
} -result {centre_frequency_hz 1.53e9 bandwidth_3db_hz 47.4e6 stated_q 32.3}

test paper-q-recomputed {f0 over the 3-dB bandwidth is 32.28, which is the stated 32.3} -body {
    set figures [read_fixture $fixture]
    set q [tauvane::size::filter_q [dict get $figures centre_frequency_hz] [dict get $figures bandwidth_3db_hz]]
    puts [format "paper Q: %.4f recomputed, %s stated" $q [dict get $figures stated_q]]
    list [format %.2f $q] [agrees $q [dict get $figures stated_q]]
} -result {32.28 1}

test paper-q-double-bandwidth {twice the bandwidth gives Q 16.14, which is not the stated 32.3} -body {
    set figures [read_fixture $fixture]
    set q [tauvane::size::filter_q [dict get $figures centre_frequency_hz] [expr {2 * [dict get $figures bandwidth_3db_hz]}]]
    list [format %.2f $q] [agrees $q [dict get $figures stated_q]]
} -result {16.14 0}

test paper-q-zero-bandwidth {a bandwidth of zero has no Q} -body {
    tauvane::size::filter_q 1.53e9 0
} -returnCodes error -match glob -result {*must be positive*}

# Rounding to the stated digits

foreach {q stated result} {
    32.249  32.3   0
    32.251  32.3   1
    32.349  32.3   1
    32.351  32.3   0
    32.28   32.30  0
    32.28   32     1
} {
    test paper-q-agrees-$q-$stated "Q $q against a stated $stated gives $result" -body {
        agrees $q $stated
    } -result $result
}

# Fixtures that cannot be read

test paper-q-missing {a missing fixture is an error} -body {
    read_fixture [file join $scratch absent.txt]
} -returnCodes error -match glob -result {no fixture at *absent.txt}

foreach {name changes message} {
    word        {{= 47\.4e6} {= wide}}
        {*line 5 gives bandwidth_3db_hz 'wide', which is no positive number}
    hex         {{= 32\.3} {= 0x20}}
        {*line 6 gives stated_q '0x20', which is no positive number}
    zero        {{= 47\.4e6} {= 0}}
        {*line 5 gives bandwidth_3db_hz '0', which is no positive number}
    negative    {{= 1\.53e9} {= -1.53e9}}
        {*line 4 gives centre_frequency_hz '-1.53e9', which is no positive number}
    no-equals   {{stated_q = } {stated_q }}
        {*line 6 is no key = value: stated_q 32.3}
    two-values  {{= 32\.3} {= 32.3 32.28}}
        {*line 6 is no key = value: stated_q = 32.3 32.28}
    unknown-key {{bandwidth_3db_hz} {bandwidth_hz}}
        {*line 5 has the unknown key bandwidth_hz}
    no-q        {{stated_q = 32\.3\n} {}}
        {*has no stated_q}
    twice       {{(stated_q = 32\.3\n)} {\1\1}}
        {*line 7 gives stated_q a second time}
    empty       {{^(.|\n)*$} {}}
        {*has no centre_frequency_hz}
} {
    test paper-q-garbled-$name "a fixture with $name is refused" -body {
        set text [read_text $fixture]
        foreach {pattern replacement} $changes {
            if {![regsub -all $pattern $text $replacement text]} {
                error "the change '$pattern' does not apply to the fixture"
            }
        }
        read_fixture [write_fixture $name $text]
    } -returnCodes error -match glob -result $message
}

file delete -force $scratch
cleanupTests
