# The matched pair

`tauvane::pair` draws two matched `sg13_lv_nmos` devices, M1 and M2. The
filter uses it as the cross-coupled pair `xcp` of each resonator, whose
conductance of -gm/2 across X and Y cancels most of the tank loss. The
default size, 16 fingers of 5 um at L = 0.13 um for each device, gives the
80 um that the pair needs at ss and 80 C for a gm/ID of about 14.

```tcl
tauvane::pair xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap
```

## Ports

| Port | Net | Description |
|---|---|---|
| d1 | drain of M1 | with `-cross` also the gate of M2 |
| d2 | drain of M2 | with `-cross` also the gate of M1 |
| g1, g2 | gates | only without `-cross` |
| s | common source | the tail current enters here |
| vss | body, ring and dummies | ground and substrate |

## Layout

Each device is split into units of two fingers that share a drain. The kit's
Magic generator draws each unit as a single `sg13_lv_nmos` with `nf = 2`,
and tauvane wires its middle strip to the drain and its two outer strips to
s, so that a unit reads S D S. Each finger of xcp then carries 0.95 um2 of
drain diffusion and 5.38 um of perimeter, half of the shared strip, where
the first layout, with the drains on the outer strips, gave 1.7 um2 and
10.68 um. The units sit in one row. In common-centroid order the left half
of the row repeats A B B A and the right half B A A B, so both devices have
the same centroid and the row starts with A and ends with B. This is why
the finger count must be a multiple of 4. A pair of 4 fingers has a single
A B B A block. In interdigitated order the units repeat A B, and the two
centroids are one unit apart, so interdigitated order is not matched.

A dummy device with the asked number of fingers sits at each end of the
row. Units and dummies are drawn with gate contacts at both ends. Every
strip of a dummy runs on Metal1 across both of its gate bars, and the bars
are tied to the ring on Metal1, up from the top and down from the bottom.

Three Metal3 buses run along the row over the source and drain strips. The
s bus lies on the row's centre line, with d1 below it and d2 above it, and
each strip reaches its own bus through a Via2. The gate bus of M1 runs
above the row and is reached from the top contact of each A unit, and the
gate bus of M2 runs below the row and is reached from the bottom contact of
each B unit. With `-cross` a Metal4 strap at the left end joins d2 to the
gate bus of M1 above it, and one at the right end joins d1 to the gate bus
of M2 below it. The two straps are equally long and cross no other bus, and
the whole pair looks the same from d1 as from d2. A closed ptap ring with
contacts all round encloses the pair and carries `vss`. Every port is
labelled in the top cell, the buses on Metal3 and `vss` on the ring's
Metal1.

Every rule and every offset of the kit's generator that the layout uses is
read from `tauvane/rules.tcl`, and the pair's own drawing choices, such as
the bus heights and the ring width, are named in `tauvane/pair.tcl`. When a
unit is placed, its drawn height is compared with the height that those
offsets give. Only a change of the unit's height is caught that way. A
change in the generator's drawing that keeps the height is left to DRC and
LVS.

## The drains as a tank

In the filter, d1 and d2 are the X and Y nodes of a resonator, so their
capacitance is part of the tank, and it must be the same on both. In the
extraction of xcp each drain has 39.87 fF to s and vss, and 6.88 fF lies
between d1 and d2, directly across the tank, where it adds to the tank
capacitance. Note that this wiring capacitance comes
on top of the devices' own junction and gate capacitance. The first layout,
with s below d1 and d2 and straps of 3.105 um and 5.285 um, gave d1
40.5 fF, d2 31.4 fF and 26.6 fF between them.

## Checks of our own

Two properties of the pair are invisible to DRC and LVS, because LVS merges
parallel fingers and extraction only reports capacitance. `make test`
therefore runs two checks of our own on the built cells.

| Check | Reads | Fails when |
|---|---|---|
| `checks/centroid.py` | the GDS; each finger is given to the device whose drain bus its diffusion reaches through the metal and vias | the two centroids along the row differ by more than a tenth of the finger pitch, for `-style centroid` |
| `checks/balance.py` | the netlist that `signoff extract` writes | the capacitance of d1 and of d2 to all nets but each other differs by more than 2 % of their mean |

Both fail on a missing or garbled input. For `-style interdigit` the
centroid check prints the offset of one unit as a figure and does not fail.
The sign-off plants two faults for them. One wires the units A B A B under
their A B B A names, which LVS passes and which puts the centroids of xcp at
13.62 um and 15.24 um against 14.43 um for both. The other moves d1 into the
middle of the bus stack beside d2.

A single A B B A block puts A at both ends of the row, next to the dummies,
and the gate bars of those two A units couple to the dummies' metal. In
pair_least this gives d1 6.746 fF and d2 6.958 fF, 3.1 % apart, so
pair_least is a listed miss of the balance check (`BALANCE_MISSES` in the
Makefile). Three drawings of the dummy ties were tried on it. Ties from
the strips down to the ring with the gate contact at the top only gave
3.0 %, strips run across both gate bars gave 3.1 %, and a Metal1 link
across the middle of the dummy with one tie at its centre gave 2.9 %.
Ordering the block B A A B gives the same figure with d1 as the larger, so
the miss comes from the ends of the row. Pairs of two or more blocks end in
A at one side and B at the other, and xcp, pair_interdigit and pair_bare
show no difference.

### The ring-enclosure check

A third check of our own covers the guard ring. The kit's latch-up rule
LU.b only asks for a pSD tie within 20 um of any nmos diffusion, so DRC
passes a guard ring with a gap or a ring that is only a strip.
`checks/rings.py` therefore proves from the GDS that a closed ptap ring
encloses each group of devices. A finger is GatPoly over Activ, and fingers
whose Activ pieces lie within 2 um of each other form one group, so that a
pair with its dummies is one group and two pairs placed 10 um apart are
two. For each group the check looks for a loop of Activ whose hole holds
all of the group's Activ. That loop must lie outside NWell and wholly under
pSD, a closed loop of Metal1 must lie over it, and Cont cuts must join the
two on each of the four sides of the group. A gap of a single grid step
opens the loop and fails the group.

Two rules of the kit set the sizes, and the check reads both at run time
from the kit's `sg13g2_tech_default.json`.

| Rule | Value | From |
|---|---|---|
| ring width, the least width of the ring's Activ | 0.30 um | the Cont size Cnt_a of 0.16 um plus twice the Activ enclosure of Cont Cnt_c of 0.07 um |
| least distance from the group's Activ to the ring's inner edge | 0.21 um | the Activ space Act_b |

The check prints a line for each group and a summary line, and it fails on
a missing or garbled file, on a cell that has no MOS finger and on a group
of pmos fingers, whose ring would be an ntap that it does not judge. A
group is named after the innermost cell above the kit's device cells that
holds all of its fingers. For xcp it prints

```
PASS pair xcp: ring 0.500 um wide, 2.370 um from the devices
```

because the ring is drawn 0.5 um wide and its inner edge lies 1.2 um beyond
the gate bus, which is 0.5 um wide and 0.3 um from the unit cells, and the
Activ of each unit starts 0.37 um inside its cell. That gives
1.2 + 0.5 + 0.3 + 0.37 = 2.37 um above and below the row, while the ends of
the row are 2.7 um from the ring. The sign-off plants a fault that deletes
the ring from the pair, after which the check prints
`FAIL pair xcp: no closed loop of Activ encloses it`.

## Sizes that are checked

`make test` runs the sign-off over these cells, which must be clean in DRC,
LVS and extraction, and runs the centroid check and the ring check on every
one and the balance check on each cross-coupled one.

| Cell | Made by | What it exercises |
|---|---|---|
| xcp | `designs/primitives.tcl` | the filter's pair |
| pair_open | `designs/pair_sizes.tcl` | gates as ports |
| pair_least | `designs/pair_sizes.tcl` | the least width of 2 um, 4 fingers, one-finger dummies |
| pair_interdigit | `designs/pair_sizes.tcl` | interdigitated order, 6 fingers, three-finger dummies |
| pair_bare | `designs/pair_sizes.tcl` | no dummies, L = 0.2 um |
| pair_long | `designs/pair_sizes.tcl` | the longest gate of 0.4 um, with one-finger dummies |

The `make test` run of the shared-drain layout gave xcp an area of
381.5 um2, which is the 35.32 um by 10.80 um bounding box of its GDS, and
91.0 fF of wiring capacitance in Magic's extraction. The layout before it
gave 372.6 um2 and 100.5 fF.

## Limits of the generator

Only `sg13_lv_nmos` and the ptap ring are offered. A ring is always drawn,
because a pair without a substrate tie of its own fails the kit's latch-up
rule LU.b and leaves the body open in LVS. A device has at most 128
fingers. The gate length must lie between 0.13 and 0.4 um, because from
0.45 um on the Metal2 gate bar that the kit generator draws for the units
lies under the Metal2 space of 0.21 um from the drain and source strips.
A run of the kit's DRC on pairs at L = 0.45, 0.5 and 1.0 um failed M2.b,
and one at 0.13 to 0.4 um passed. The same runs showed that the dummies'
Metal1 ties left a notch under the Metal1 space beside their gate bars at
L = 0.2 to 0.45 um, so the ties now cover the gate bars out to the outer
strips. Integer options take plain decimal digits and number options
plain decimal numbers, so `-fingers 012` means 12 fingers in every view and
`0x10`, `1e2` or `NaN` are refused. A cell may not be named after a kit
device, because Magic names its generated cells that way, as in
`sg13_lv_nmos_6QPYAN`.
