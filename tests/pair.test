# Tests of tauvane::pair

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Option errors

set errors {
    unknown-option      {-size 4}                     {*unknown option -size*}
    missing-value       {-w}                          {*option -w needs a value*}
    unknown-device      {-dev nokit_nmos}             {*option -dev must be one of sg13_lv_nmos, not 'nokit_nmos'*}
    zero-width          {-w 0}                        {*option -w must be a positive number*}
    negative-width      {-w -5}                       {*option -w must be a positive number*}
    garbled-width       {-w 5um}                      {*option -w must be a positive number, not '5um'*}
    zero-length         {-l 0}                        {*option -l must be a positive number*}
    zero-fingers        {-fingers 0}                  {*option -fingers must be a positive integer*}
    width-below-least   {-w 1.995}                    {*option -w must be at least 2.0 um*}
    length-below-least  {-l 0.125}                    {*option -l must be at least 0.13 um*}
    width-off-grid      {-w 5.002}                    {*option -w must be a multiple of 0.005 um*}
    centroid-fingers-6  {-fingers 6}                  {*option -fingers must be a multiple of 4 for -style centroid*}
    centroid-fingers-2  {-fingers 2}                  {*option -fingers must be a multiple of 4 for -style centroid*}
    interdigit-odd      {-style interdigit -fingers 3} {*option -fingers must be a multiple of 2 for -style interdigit*}
    negative-dummies    {-dummies -1}                 {*option -dummies must be an integer of 0 or more*}
    unknown-style       {-style spiral}               {*option -style must be one of centroid, interdigit*}
    unknown-ring        {-ring nokit}                 {*option -ring must be one of ptap, not 'nokit'*}
}
foreach {name options pattern} $errors {
    test pair-error-$name "pair refuses $options and writes nothing" -body {
        set build [scratch]
        set failed [catch {tauvane::pair bad {*}$options} message]
        list $failed [string match $pattern $message] [written $build]
    } -result {1 1 {}}
}

test pair-error-cell-name {a cell name with a space is refused} -body {
    set build [scratch]
    set failed [catch {tauvane::pair "x y" -cross} message]
    list $failed [string match {*cell name must be a plain name*} $message] [written $build]
} -result {1 1 {}}

test pair-error-no-magic {a failed layout run leaves no partial views} -body {
    set build [scratch]
    set bin [file join [file dirname $build] bin]
    file mkdir $bin
    file link -symbolic [file join $bin xschem] [auto_execok xschem]
    set saved $::env(PATH)
    set ::env(PATH) $bin:/usr/bin:/bin
    set failed [catch {tauvane::pair nomagic -cross} message]
    set ::env(PATH) $saved
    list $failed [string match {*Magic*} $message] [written $build] [stages $build]
} -result {1 1 {} {}}

# Limits that are just met

foreach {name options} {
    least-width          {-w 2}
    least-centroid       {-fingers 4}
    interdigit-fingers-6 {-style interdigit -fingers 6}
    no-dummies           {-dummies 0}
} {
    test pair-limit-$name "pair accepts $options" -body {
        set build [scratch]
        tauvane::pair ok {*}$options
        set views {gds/ok.gds mag/ok.mag magic/ok.tcl spice/ok.spice xschem/ok.sch xschem/ok.sym}
        lmap view $views {expr {$view in [written $build]}}
    } -result {1 1 1 1 1 1}
}

# Centroid order and dummies, read back from the netlist and the layout

test pair-netlist-cross {with -cross each drain is the other device's gate} -body {
    set build [scratch]
    tauvane::pair xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap
    devices [file join $build spice xcp.spice]
} -result {XM1 {d1 d2 s vss w=80u ng=16} XM2 {d2 d1 s vss w=80u ng=16} XMDL {vss vss vss vss w=10u ng=2} XMDR {vss vss vss vss w=10u ng=2}}

test pair-netlist-gates {without -cross the gates are ports} -body {
    set build [scratch]
    tauvane::pair open -dummies 1 -fingers 8
    devices [file join $build spice open.spice]
} -result {XM1 {d1 g1 s vss w=40u ng=8} XM2 {d2 g2 s vss w=40u ng=8} XMDL {vss vss vss vss w=5u ng=1} XMDR {vss vss vss vss w=5u ng=1}}

test pair-layout-centroid {units lie in ABBA order with equal centroids} -body {
    set build [scratch]
    tauvane::pair xcp -cross
    set row [row [file join $build mag xcp.mag]]
    list [units $row] [centroid $row A] [centroid $row B]
} -match glob -result {{D A B B A A B B A A B B A A B B A D} 1* 1*}

test pair-layout-centroid-equal {the centroids of A and B agree within 1 nm} -body {
    set build [scratch]
    tauvane::pair xcp -cross -fingers 8
    set row [row [file join $build mag xcp.mag]]
    expr {abs([centroid $row A] - [centroid $row B]) < 0.001}
} -result 1

test pair-layout-interdigit {interdigitated units alternate} -body {
    set build [scratch]
    tauvane::pair idg -style interdigit -fingers 6 -dummies 0
    units [row [file join $build mag idg.mag]]
} -result {A B A B A B}

test pair-layout-dummies {each end holds one dummy cell of the asked fingers} -body {
    set build [scratch]
    tauvane::pair dum -cross -dummies 3
    set row [row [file join $build mag dum.mag]]
    set ends [list [lindex $row 0 0] [lindex $row end 0]]
    list $ends [dummy_fingers $build $row]
} -result {{DL DR} {3 3}}

test pair-layout-no-dummies {no dummy cell without dummies} -body {
    set build [scratch]
    tauvane::pair bare -cross -dummies 0 -fingers 4
    units [row [file join $build mag bare.mag]]
} -result {A B B A}

# Ports in all three views

foreach {name options ports} {
    cross {-cross}  {d1 d2 s vss}
    open  {}        {d1 d2 g1 g2 s vss}
} {
    test pair-ports-$name "ports of a pair made with {$options} are in every view" -body {
        set build [scratch]
        tauvane::pair p$name {*}$options
        ports $build p$name
    } -result [list $ports $ports $ports $ports $ports]
}

# Inside Magic

test pair-inside-magic {the package loads and draws inside Magic with the kit's magicrc} -body {
    set build [scratch]
    set script [file join [file dirname $build] inside.tcl]
    set channel [open $script w]
    puts $channel [list set auto_path [linsert $auto_path 0 $root]]
    puts $channel {package require tauvane}
    puts $channel {puts "drawn [file tail [tauvane::pair inside -cross]]"}
    puts $channel {quit -noprompt}
    close $channel
    set rcfile [file join [tauvane::kit_dir] libs.tech magic ihp-sg13g2.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1]
    list [regexp -line {^drawn inside.gds$} $output] [lmap view {gds/inside.gds spice/inside.spice} {expr {$view in [written $build]}}]
} -result {1 {1 1}}

test pair-magic-script-reruns {the kept Magic script draws the same cell again} -body {
    set build [scratch]
    tauvane::pair again -cross -fingers 4
    set out [file join [file dirname $build] rerun]
    set rcfile [file join [tauvane::kit_dir] libs.tech magic ihp-sg13g2.magicrc]
    exec env TAUVANE_LAYOUT_OUT=$out magic -dnull -noconsole -rcfile $rcfile \
        [file join $build magic again.tcl] < /dev/null >& [file join [file dirname $build] rerun.log]
    set first [regsub -all -line {^timestamp .*$} [read_text [file join $build mag again.mag]] {}]
    set second [regsub -all -line {^timestamp .*$} [read_text [file join $out mag again.mag]] {}]
    expr {$first eq $second}
} -result 1

file delete -force $scratch_root
cleanupTests
