# SG13G2 layout rules used by the tauvane generators, in um, from the kit's
# KLayout deck (sg13g2_tech_default.json) and its layout rule manual.

namespace eval tauvane::rules {
    variable table [dict create \
        grid            0.005 \
        activ.width     0.15 \
        activ.space     0.21 \
        cont.size       0.16 \
        cont.space      0.18 \
        cont.activ.enc  0.07 \
        metal1.width    0.16 \
        metal1.space    0.18 \
        metal1.wide.space 0.22 \
        metal1.wide.width 0.30 \
        via1.size       0.19 \
        via1.space      0.22 \
        via1.enc        0.01 \
        via1.endcap     0.05 \
        metal.width     0.20 \
        metal.space     0.21 \
        metal.wide.space 0.24 \
        metal.wide.width 0.39 \
        via.size        0.19 \
        via.space       0.22 \
        via.enc         0.005 \
        via.endcap      0.05 \
        psd.activ.enc   0.03 \
        latchup.tap     6.0 \
    ]
}

proc tauvane::rules::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "tauvane: no rule named $name"
    }
    return [dict get $table $name]
}

# Round up to the manufacturing grid.
proc tauvane::rules::snap {value} {
    set grid [get grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}
