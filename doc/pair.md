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
and tauvane places the units in one row. In common-centroid order the units
repeat ABBA, so the two devices have the same centroid along the row. This
is why the finger count must be a multiple of 4. In interdigitated order
they repeat AB. One dummy device with the asked number of fingers sits at
each end of the row, and its gate, source and drain are tied to the ring on
Metal1.

Three Metal3 buses run along the row over the source and drain strips, with
s at the bottom, then d1 and d2. Each strip reaches its own bus through a
Via2. Two Metal3 gate buses run above the row, one for the units of each
device. With `-cross` a Metal4 strap at the left end joins the gate bus of
M1 to d2, and one at the right end joins the gate bus of M2 to d1, so that
both cross connections have the same length. A closed ptap ring with
contacts all round encloses the pair and carries `vss`. Every port is
labelled in the top cell, the buses on Metal3 and `vss` on the ring's
Metal1.

Every rule and every offset of the kit's generator that the layout uses is
read from `tauvane/rules.tcl`, and the pair's own drawing choices, such as
the bus heights and the ring width, are named in `tauvane/pair.tcl`. A
change in the generator's drawing is caught when a unit is placed, because
its height is compared with the height that those offsets give.

## Sizes that are checked

`make test` runs the sign-off over these cells, which must be clean in DRC,
LVS and extraction.

| Cell | Made by | What it exercises |
|---|---|---|
| xcp | `designs/primitives.tcl` | the filter's pair |
| pair_open | `designs/pair_sizes.tcl` | gates as ports |
| pair_least | `designs/pair_sizes.tcl` | the least width of 2 um, 4 fingers, one-finger dummies |
| pair_interdigit | `designs/pair_sizes.tcl` | interdigitated order, 6 fingers, three-finger dummies |
| pair_bare | `designs/pair_sizes.tcl` | no dummies, L = 0.2 um |

The `make test` run that landed with the pair gave xcp an area of
372.6 um2, which is the 35.32 um by 10.55 um bounding box of its GDS, and
100.5 fF of wiring capacitance in Magic's extraction.

## Limits of the generator

Only `sg13_lv_nmos` and the ptap ring are offered. A ring is always drawn,
because a pair without a substrate tie of its own fails the kit's latch-up
rule LU.b and leaves the body open in LVS. The guard ring is not yet proved
closed by a check of its own. That check, the ring-enclosure check, comes
with the Q mirror.
