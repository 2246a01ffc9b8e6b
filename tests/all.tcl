# Runs every tests/*.test in its own tclsh and closes with one count line.
# A failing test named in tests/misses is counted as a listed miss, which is
# printed but does not fail the run.

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed {}
set missed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    set names [lmap {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]
    if {[llength $names] != $fail} {
        lappend broken [file tail $file]
    }
    foreach name $names {
        if {$name in $misses} {
            lappend missed $name
        } else {
            lappend failed $name
        }
    }
}

foreach name $missed {
    puts "listed miss: $name"
}
foreach name $failed {
    puts "failed: $name"
}
foreach file $broken {
    puts "failed: $file did not run to its summary"
}
puts "listed misses: [llength $missed]"
puts "$passed passed, [expr {[llength $failed] + [llength $broken]}] failed"
exit [expr {[llength $failed] + [llength $broken] > 0}]
