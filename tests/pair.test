# Tests of tauvane::pair

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Option errors

set errors {
    unknown-option       bad                 {-size 4}                      {*unknown option -size*}
    missing-value        bad                 {-w}                           {*option -w needs a value*}
    unknown-device       bad                 {-dev nokit_nmos}              {*option -dev must be one of sg13_lv_nmos, not 'nokit_nmos'*}
    zero-width           bad                 {-w 0}                         {*option -w must be a positive number*}
    zero-width-point     bad                 {-w 000.000}                   {*option -w must be a positive number, not '000.000'*}
    negative-width       bad                 {-w -5}                        {*option -w must be a positive number*}
    plus-width           bad                 {-w +5}                        {*option -w must be a positive number, not '+5'*}
    garbled-width        bad                 {-w 5um}                       {*option -w must be a positive number, not '5um'*}
    empty-width          bad                 {-w {}}                        {*option -w must be a positive number, not ''*}
    point-width          bad                 {-w .}                         {*option -w must be a positive number, not '.'*}
    two-points-width     bad                 {-w 5.0.0}                     {*option -w must be a positive number, not '5.0.0'*}
    comma-width          bad                 {-w 5,5}                       {*option -w must be a positive number, not '5,5'*}
    hex-width            bad                 {-w 0x10}                      {*option -w must be a positive number, not '0x10'*}
    nan-width            bad                 {-w NaN}                       {*option -w must be a positive number, not 'NaN'*}
    inf-width            bad                 {-w Inf}                       {*option -w must be a positive number, not 'Inf'*}
    infinity-width       bad                 {-w infinity}                  {*option -w must be a positive number, not 'infinity'*}
    huge-width           bad                 {-w 1e400}                     {*option -w must be a positive number, not '1e400'*}
    exponent-width       bad                 {-w 5e0}                       {*option -w must be a positive number, not '5e0'*}
    exponent-length      bad                 {-l 1.3E-1}                    {*option -l must be a positive number, not '1.3E-1'*}
    leading-space-width  bad                 {-w " 5"}                      {*option -w must be a positive number, not ' 5'*}
    trailing-space-width bad                 {-w "5 "}                      {*option -w must be a positive number, not '5 '*}
    newline-width        bad                 {-w "5\n"}                     {*option -w must be a positive number, not '5?'*}
    arabic-digit-width   bad                 {-w \u0665}                    {*option -w must be a positive number, not '?'*}
    zero-length          bad                 {-l 0}                         {*option -l must be a positive number*}
    nan-length           bad                 {-l nan}                       {*option -l must be a positive number, not 'nan'*}
    zero-fingers         bad                 {-fingers 0}                   {*option -fingers must be a positive integer*}
    zeros-fingers        bad                 {-fingers 000}                 {*option -fingers must be a positive integer, not '000'*}
    hex-fingers          bad                 {-fingers 0x10}                {*option -fingers must be a positive integer, not '0x10'*}
    octal-prefix-fingers bad                 {-fingers 0o20}                {*option -fingers must be a positive integer, not '0o20'*}
    binary-fingers       bad                 {-fingers 0b10000}             {*option -fingers must be a positive integer, not '0b10000'*}
    plus-fingers         bad                 {-fingers +16}                 {*option -fingers must be a positive integer, not '+16'*}
    negative-fingers     bad                 {-fingers -16}                 {*option -fingers must be a positive integer, not '-16'*}
    point-fingers        bad                 {-fingers 16.0}                {*option -fingers must be a positive integer, not '16.0'*}
    exponent-fingers     bad                 {-fingers 1e2}                 {*option -fingers must be a positive integer, not '1e2'*}
    space-fingers        bad                 {-fingers " 16"}               {*option -fingers must be a positive integer, not ' 16'*}
    underscore-fingers   bad                 {-fingers 1_6}                 {*option -fingers must be a positive integer, not '1_6'*}
    arabic-digit-fingers bad                 {-fingers \u0664}              {*option -fingers must be a positive integer, not '?'*}
    decimal-fingers-010  bad                 {-fingers 010}                 {*option -fingers must be a multiple of 4 for -style centroid, not '10'*}
    width-below-least    bad                 {-w 1.995}                     {*option -w must be at least 2.0 um*}
    width-zeros-below    bad                 {-w 01.9950}                   {*option -w must be at least 2.0 um, not '1.995'*}
    length-below-least   bad                 {-l 0.125}                     {*option -l must be at least 0.13 um*}
    length-above-most    bad                 {-l 0.405}                     {*option -l must be at most 0.4 um, not '0.405'*}
    width-off-grid       bad                 {-w 5.002}                     {*option -w must be a multiple of 0.005 um*}
    fingers-above-most   bad                 {-fingers 132}                 {*option -fingers must be at most 128, not '132'*}
    centroid-fingers-6   bad                 {-fingers 6}                   {*option -fingers must be a multiple of 4 for -style centroid*}
    centroid-fingers-2   bad                 {-fingers 2}                   {*option -fingers must be a multiple of 4 for -style centroid*}
    interdigit-odd       bad                 {-style interdigit -fingers 3} {*option -fingers must be a multiple of 2 for -style interdigit*}
    negative-dummies     bad                 {-dummies -1}                  {*option -dummies must be an integer of 0 or more*}
    hex-dummies          bad                 {-dummies 0x2}                 {*option -dummies must be an integer of 0 or more, not '0x2'*}
    plus-dummies         bad                 {-dummies +2}                  {*option -dummies must be an integer of 0 or more, not '+2'*}
    empty-dummies        bad                 {-dummies {}}                  {*option -dummies must be an integer of 0 or more, not ''*}
    unknown-style        bad                 {-style spiral}                {*option -style must be one of centroid, interdigit*}
    unknown-ring         bad                 {-ring nokit}                  {*option -ring must be one of ptap, not 'nokit'*}
    cell-name            {x y}               {-cross}                       {*cell name must be a plain name*}
    cell-kit-subcell     sg13_lv_nmos_6QPYAN {-cross}                       {*cell name 'sg13_lv_nmos_6QPYAN' is reserved for the kit device sg13_lv_nmos,*}
    cell-kit-device      sg13_lv_nmos        {-cross}                       {*cell name 'sg13_lv_nmos' is reserved for the kit device sg13_lv_nmos,*}
    cell-kit-other       sg13_hv_pmos_ABCDEF {-cross}                       {*cell name 'sg13_hv_pmos_ABCDEF' is reserved for the kit device sg13_hv_pmos,*}
    cell-kit-part        npn13g2_base        {-cross}                       {*cell name 'npn13g2_base' is reserved for the kit device npn13g2,*}
    cell-kit-fixed       diodevdd_2kv        {-cross}                       {*cell name 'diodevdd_2kv' is reserved for the kit device diodevdd_2kv,*}
    cell-kit-first       sg13_lv_nmos_6QPYAN {-w NaN}                       {*cell name 'sg13_lv_nmos_6QPYAN' is reserved*}
}

# Plain numbers that overflow or underflow a double
lappend errors \
    long-width bad [list -w 1[string repeat 0 400]] {*option -w must be a positive number, not '10000*} \
    tiny-width bad [list -w 0.[string repeat 0 400]1] {*option -w must be a positive number, not '0.0000*}

foreach {name cell options pattern} $errors {
    test pair-error-$name "pair refuses $cell $options and writes nothing" -body {
        set build [scratch]
        set failed [catch {tauvane::pair $cell {*}$options} message]
        list $failed [string match $pattern $message] [written $build] [stages $build]
    } -result {1 1 {} {}}
}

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

# Option values in plain decimal

foreach {kind value expected} {
    posint  012          12
    posint  16           16
    posint  0010         10
    posint  08           8
    count   0            0
    count   00           0
    count   02           2
    posreal 5            5
    posreal 5.000        5
    posreal 0.130        0.13
    posreal 00.50        0.5
    posreal .5           0.5
    posreal 5.           5
    posreal 100          100
    posreal 100.00       100
    posreal 0.0050       0.005
    posreal 08.09        8.09
    posreal 0.0000001    0.0000001
    posreal 123456789012 123456789012
} {
    test pair-value-$kind-$value "$kind $value reads as $expected" -body {
        tauvane::check_value tauvane::pair -x $kind $value
    } -result $expected
}

# Limits that are just met, with the asked finger width and count read
# back from the netlist and the layout

foreach {name options width fingers} {
    least-width          {-w 2}                         2 16
    least-centroid       {-fingers 4}                   5 4
    interdigit-fingers-6 {-style interdigit -fingers 6} 5 6
    no-dummies           {-dummies 0}                   5 16
    most-fingers         {-fingers 128 -dummies 0}      5 128
    most-length          {-l 0.4 -fingers 4 -dummies 1} 5 4
} {
    test pair-limit-$name "pair accepts $options" -body {
        set build [scratch]
        tauvane::pair ok {*}$options
        set views {gds/ok.gds mag/ok.mag magic/ok.tcl spice/ok.spice xschem/ok.sch xschem/ok.sym}
        list [lmap view $views {expr {$view in [written $build]}}] \
            [netlist_sizes [file join $build spice ok.spice]] \
            [layout_sizes $build [row [file join $build mag ok.mag]]]
    } -result [list {1 1 1 1 1 1} \
        [list M1 [list w $width fingers $fingers] M2 [list w $width fingers $fingers]] \
        [list A [list w $width fingers $fingers] B [list w $width fingers $fingers]]]
}

# The same value in every view

foreach {name options width fingers} {
    fingers-012    {-fingers 012}                   5   12
    width-5.000    {-w 5.000}                       5   16
    interdigit-010 {-style interdigit -fingers 010} 5   10
    both           {-w 002.500 -fingers 08}         2.5 8
} {
    test pair-views-$name "pair made with $options has w=$width and ng=$fingers in every view" -body {
        set build [scratch]
        tauvane::pair same -cross {*}$options
        list [netlist_sizes [file join $build spice same.spice]] \
            [schematic_sizes [file join $build xschem same.sch]] \
            [layout_sizes $build [row [file join $build mag same.mag]]]
    } -result [list \
        [list M1 [list w $width fingers $fingers] M2 [list w $width fingers $fingers]] \
        [list M1 [list w $width fingers $fingers] M2 [list w $width fingers $fingers]] \
        [list A [list w $width fingers $fingers] B [list w $width fingers $fingers]]]
}

test pair-views-dummies {-dummies 03 gives three dummy fingers in the netlist and the layout} -body {
    set build [scratch]
    tauvane::pair same -cross -dummies 03
    set netlist [devices [file join $build spice same.spice]]
    list [dict get $netlist XMDL] [dummy_fingers $build [row [file join $build mag same.mag]]]
} -result {{vss vss vss vss w=15u ng=3} {3 3}}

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

# The centroids themselves are read from the wiring in the GDS by
# checks/centroid.py; these tests hold only the order of the placed units.

foreach {fingers order} {
    4  {D A B B A D}
    8  {D A B B A B A A B D}
    12 {D A B B A A B B A B A A B D}
    16 {D A B B A A B B A B A A B B A A B D}
} {
    test pair-layout-order-$fingers "$fingers fingers lie in A B B A blocks on the left and B A A B on the right" -body {
        set build [scratch]
        tauvane::pair xcp -cross -fingers $fingers
        units [row [file join $build mag xcp.mag]]
    } -result $order
}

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
