# SG13G2 values used by the tauvane generators, in um. The layout rules come
# from the kit's KLayout deck (sg13g2_tech_default.json), except the Via4
# space from a MIM, which is Magic's MIM.i, and the Vmim square, which is
# the one that Magic writes; the gen.* entries are offsets
# that the kit's Magic generators draw. For the MOS generator, with gate
# contacts at top and bottom, they come from its bounding box and its
# contact centres, gen.top is the same at both ends, gen.poly_end is the
# gate's reach past the diffusion at an end without a contact, and
# gen.strip_end is the end of a Metal2 strip inside the diffusion. For the MIM
# generator, gen.mim_contact is the inset of the Vmim area from the MIM's
# edge and gen.vmim_border the border that its Vmim squares keep inside it.

namespace eval tauvane::rules {
    variable table [dict create \
        grid              0.005 \
        activ.space       0.21 \
        cont.size         0.16 \
        metal.width       0.20 \
        metal.wide.space  0.24 \
        metal1.area       0.09 \
        metal.area        0.144 \
        via.size          0.19 \
        via.enc           0.005 \
        via.endcap        0.05 \
        topmetal1.width   1.64 \
        topmetal1.space   1.64 \
        topmetal2.width   2.0 \
        topmetal2.space   2.0 \
        topvia2.size      0.9 \
        topvia2.space     1.06 \
        topvia2.enc       0.5 \
        metal.huge.space  0.6 \
        mim.width         1.14 \
        mim.space         0.6 \
        mim.metal5_enc    0.6 \
        mim.min_area      1.3 \
        mim.max_area      5625 \
        mim.via4_space    0.81 \
        vmim.size         0.42 \
        gen.gate_to_contact 0.19 \
        gen.diff_edge     0.15 \
        gen.strip_inset   0.135 \
        gen.bar_metal2    0.075 \
        gen.bar_metal1    0.115 \
        gen.pad_half      0.1 \
        gen.top           0.37 \
        gen.poly_end      0.18 \
        gen.strip_end     0.03 \
        gen.size_step     0.01 \
        gen.mim_contact   0.2 \
        gen.vmim_border   0.36 \
        gen.mim_largest   30 \
    ]
}

proc tauvane::rules::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "tauvane: no rule named $name"
    }
    return [dict get $table $name]
}

# Round up, or down, to the manufacturing grid
proc tauvane::rules::snap {value} {
    set grid [get grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc tauvane::rules::floor {value} {
    set grid [get grid]
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}
