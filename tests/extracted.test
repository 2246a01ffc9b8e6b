# Tests of the pair as Magic extracts it

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Build a pair in a scratch folder and extract it there with the sign-off
# command, which writes build/extracted/NAME.spice under the folder it runs in
proc extracted {name args} {
    set build [scratch]
    tauvane::pair $name {*}$args
    set project [file dirname $build]
    file mkdir [file join $project signoff]
    set config [file join $project signoff extract.toml]
    set channel [open $config w]
    puts $channel "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n\[library\]\ncells = \[\"$name\"\]"
    puts $channel "layout = \"[file join $build gds {{cell}.gds}]\""
    puts $channel "schematic = \"[file join $build spice {{cell}.spice}]\""
    close $channel
    set here [pwd]
    cd $project
    set failed [catch {exec signoff extract signoff/extract.toml $name 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff extract failed on $name: $output"
    }
    return [file join $project build extracted $name.spice]
}

# Exit status and output of the balance check
proc balance {netlist} {
    global root
    set status [catch {exec [python] [file join $root checks balance.py] $netlist 2>@1} output]
    return [list $status $output]
}

# Diffusion area and perimeter of each drain, as the balance check prints them
proc diffusion {output} {
    set result {}
    foreach net {d1 d2} {
        if {![regexp -line "^$net \\S+ fF, diffusion area (\\S+) um2, perimeter (\\S+) um$" $output - area perimeter]} {
            error "no diffusion line for $net in:\n$output"
        }
        lappend result $net $area $perimeter
    }
    return $result
}

# Each unit of xcp shares its drain strip between its two fingers. The strip
# lies between gates of pitch 0.51 um and length 0.13 um, so it is 0.38 um
# wide and 5 um high. Magic gives each finger half of it, 0.95 um2 and
# 5.38 um of perimeter, and each drain of 16 fingers 15.2 um2 and 86.08 um.
# A unit that put its drains on the outer strips gave 27.2 um2 and 170.88 um.

test extracted-shared-drain {both drains of xcp carry only shared strips} -body {
    lassign [balance [extracted xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap]] status output
    diffusion $output
} -result {d1 15.200 86.080 d2 15.200 86.080}

test extracted-balance-xcp {the drains of xcp pass the balance check} -body {
    lassign [balance [extracted xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {PASS * within 2 %}}

file delete -force $scratch_root
cleanupTests
