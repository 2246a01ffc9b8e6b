# tauvane

tauvane is a Tcl package that draws analog primitives on IHP SG13G2 and
builds a trimmed, Q-enhanced third-order 1.55 GHz bandpass filter from them.
It is meant for designers who tune receiver front ends on SG13G2 shuttles.
Each generator call writes a layout through Magic (the spiral, whose layers
Magic's technology lacks, through a generated klayout.db script), an xschem
symbol and schematic, and the SPICE netlist that xschem makes from that
schematic.

```tcl
package require tauvane
tauvane::pair xcp -dev sg13_lv_nmos -cross -style centroid -dummies 2 -ring ptap
tauvane::mirror qdac -ratios {1 2 4 8 16}
tauvane::capbank ftrim -dev cap_cmim -bits 4 -switch sg13_lv_nmos
tauvane::spiral lres -metal TopMetal2 -model pi
tauvane::bpf3 filt -f0 1.55e9 -bw 0.05
```

The pair is described in `doc/pair.md`, the Q mirror in `doc/mirror.md`, its
Q range and reference in `doc/qrange.md`,
the f0 bank in `doc/capbank.md`, the spiral and its model in `doc/spiral.md`, the filter, its response
bench and its calibration in `doc/filter.md`, and the review of the plan in `doc/design_review.rst`. The filter's specification is
`signoff/bpf3.limits.toml`, which is locked.

## Primitives

| Call | Cell | What it draws |
|---|---|---|
| `tauvane::pair` | xcp | Two matched `sg13_lv_nmos` devices in common-centroid or interdigitated order, with dummy fingers at both ends and a ptap guard ring; with `-cross` each drain is the other device's gate |
| `tauvane::mirror` | qdac | A diode-connected reference and binary-weighted output branches, each branch a repetition of one unit finger with its switch to the output, inside a ptap guard ring |
| `tauvane::capbank` | ftrim | A binary-weighted differential bank of unit MIMs, each bit a main switch between its two groups of units with a pull-down on each side, the switches inside a ptap guard ring |
| `tauvane::spiral` | lres | A symmetric centre-tapped octagonal spiral on TopMetal2, drawn to the kit's `inductor3` conventions, with its closed-form pi model |
| `tauvane::bpf3` | filt | The whole filter from the cells above and the kit's devices: three resonators, the inverters, the tap decoupling and the loop reference. Its layout is not drawn yet, so it writes the symbol, the schematic and the netlist |

The pair's options are below. Sizes are in um.

| Option | Default | Meaning |
|---|---|---|
| `-dev` | `sg13_lv_nmos` | device model |
| `-cross` | off | cross-couple the gates to the opposite drains |
| `-style` | `centroid` | `centroid` (A B B A blocks, matched) or `interdigit` (A B units, not matched) |
| `-dummies` | 2 | dummy fingers at each end of the row, tied to vss |
| `-ring` | `ptap` | guard ring; `ptap`, tied to vss, is the only one |
| `-w` | 5 | finger width, at least 2 |
| `-l` | 0.13 | gate length, 0.13 to 0.4 |
| `-fingers` | 16 | fingers of each device, a multiple of 4 for `centroid`, at most 128 |

The defaults give each device 80 um of width at L = 0.13 um, which suits the
filter's pair, sized at ss and 80 C for a gm/ID of about 14.

The mirror's options are below. Its tail current is the unit current times
the base plus the code, where bit k of the code switches in the branch of
the k-th ratio.

| Option | Default | Meaning |
|---|---|---|
| `-dev` | `sg13_lv_nmos` | device model |
| `-ratios` | `{1 2 4 8 16}` | units in each coded branch, from q0 up; each must exceed the sum of those before it, and there are at most 8 |
| `-base` | 23 | units in the always-on branch, whose switch is tied to vdd; 0 leaves out the branch and the vdd port |
| `-w` | 6.32 | unit finger width, at least 1.21 |
| `-l` | 0.5 | gate length of the units and the reference |
| `-refw` | 4 | finger width of the reference diode, at least 1.21 |
| `-reffingers` | 6 | fingers of the reference diode |
| `-switchw` | 4 | finger width of the switches, at L = 0.13 um, one finger per unit |
| `-dummies` | 1 | dummy fingers at each end of each diffusion of the mirror row and at each end of the switch row, tied to vss |
| `-ring` | `ptap` | guard ring; `ptap`, tied to vss, is the only one |

The base and the ratios add up to at most 128 units.

The f0 bank's options, its limits and its layout are in `doc/capbank.md`.

The spiral's options are below, with sizes in um. `doc/spiral.md` gives
its layout, model and figures.

| Option | Default | Meaning |
|---|---|---|
| `-metal` | `TopMetal2` | metal of the turns, and the only one |
| `-model` | `pi` | the closed-form pi model, and the only one |
| `-turns` | 4 | turns, even and at least 2 |
| `-width` | 8 | track width, at least 2 |
| `-spacing` | 2.1 | space between turns, at least 2 |
| `-diameter` | 125 | inner flat-to-flat diameter; too small a one is refused with the least that fits |
| `-taps` | 3 | the centre-tapped device, and the only one |

The views land in `build/`:

| View | Path |
|---|---|
| layout | `build/gds/NAME.gds`, with the Magic script in `build/magic/NAME.tcl` and cells in `build/mag/`; for the spiral the klayout.db script `build/klayout/NAME.py` |
| symbol and schematic | `build/xschem/NAME.sym`, `build/xschem/NAME.sch` |
| netlist | `build/spice/NAME.spice` |

Integers are plain decimal digits and numbers plain decimals, so `010`
means 10 and `0x10` or `1e2` is refused. A bad option stops the call with an
error that names the option, and nothing is written to `build/`. Note that
interdigitated order puts the two centroids one unit apart, so only
`-style centroid` gives a matched pair.

## Use

The package needs Tcl 8.6, Magic, xschem, KLayout and the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`). The checks of our own need a Python with
KLayout's `klayout` module in `PYTHON_EXE` (default `/opt/eda/bin/python`).
Two commands cover the normal work.

```sh
make        # build every view of designs/*.tcl
make test   # the unit tests, our own checks, then the whole sign-off
```

`make checks` runs our own checks of the built cells, the centroid check
(`make check-centroid`), the drain balance (`make check-balance`) and the
ring-enclosure check (`make check-rings`), which `doc/pair.md` describes,
the surroundings of the mirror fingers (`make check-surroundings`), which
`doc/mirror.md` describes, the trace of each spiral's conductor from LA
through LC to LB (`make check-conductor`) and the Greenhouse inductance of
each spiral against its closed form (`make check-inductance`), which
`doc/spiral.md` describes.
`make drc`, `make lvs` and `make pex` run one check of the sign-off each,
and `make clean` removes `build/`.

Benches are xschem testbench schematics in `benches/`, which `make views`
netlists into ngspice decks in `build/benches/` for the sign-off. The
mirror bench `benches/mirror.sch` steps the Q code of qdac, and
`make mirror-table` runs it at every corner and temperature and writes
`doc/mirror_currents.md`. The bank bench `benches/capbank.sch` steps the
f0 code of ftrim, and `make capbank-table` runs it likewise and writes
`doc/capbank_figures.md`. The spiral bench `benches/spiral.sch` measures
lres alone, and `make spiral-sheet` runs it at -40, 27 and 80 C and writes
`doc/spiral_figures.md` and `doc/spiral_sweep.png`; it needs matplotlib in
`PYTHON_EXE`, which `.ci/run` does not install, because CI does not redraw
the figures.

`make ladder-peer` runs `benches/ladder_peer.tcl`, which simulates the
sizing's ideal inverter-coupled filter and a lossless LC ladder of the same
prototype in ngspice and compares their centre frequency, 3-dB bandwidth
and ripple. `doc/filter.md` gives the figures, and the reference filter's Q
that `tests/paper_q.test` recomputes.

The kit has no model for its `inductor3`, and Magic writes none, so
`make views` also writes our model, `build/models/inductor3.spice`, and our
own extraction of each spiral cell, `build/own/NAME.spice`, which the
sign-off simulates in place of Magic's netlist.

## The filter

`tauvane::bpf3 filt -f0 1.55e9 -bw 0.05`, in `designs/filter.tcl`, runs
the sizing below and writes the filter's symbol, schematic and netlist from
the cells xcp, qdac, ftrim and lres, which `designs/primitives.tcl` draws
first. It refuses a cell that differs from what the sizing needs.
`doc/filter.md` describes the filter and its figures.

The response bench `benches/response.sch` calibrates both codes with the
shared control script `benches/calibration.ctl` and measures the filter
between 50 ohm ports, with the supply leads and the spirals' stray
couplings, which `benches/couplings.tcl` writes into
`build/benches/couplings.spice`. These targets run the filter's studies.

| Target | What it runs |
|---|---|
| `make second-response` | the schematic at the sizing's codes at tt and 27 C against the sizing's ideal filter |
| `make common-mode` | one resonator in common mode against the sizing's common-mode check |
| `make couplings` | the spirals' pitch and their couplings at both signs |
| `make stray-coupling` | the stray couplings on the ideal filter and on the schematic |
| `make benchmark` | the seconds of one response run at ss and 80 C on one core |
| `make filter-picture` | `doc/filt_schematic.svg` from the built schematic |
| `make supply-levers` | the sizing again with one value changed, for the levers on the supply current |

## Sizing

`tauvane::size bpf3 -f0 1.55e9 -bw 0.05` turns the filter's centre
frequency and ripple bandwidth into the values of its parts: the inverter
capacitors, the tanks, the bank's unit, the pair's currents, the Q
mirror's reference, unit and base, the common-mode resonance and the
supply current at the Q code that gives a 0 dB peak, at every corner and
temperature. It prints them as tables and returns them as a
dict. `doc/sizing.md` describes it, and `make sizing` writes its tables for
the filter into `doc/sizing_table.md`. `benches/resonator.tcl` simulates one
resonator in ngspice as the second computation of its resonance and slope.
`benches/reference_check.tcl` simulates the constant-gm loop reference of
`benches/reference.spice` at the nine points, and `benches/qrange.tcl`
finds the Q code at which xcp with qdac and that reference cancels the
tank's loss, as the second simulation of the sizing's Q range.
`make qrange` runs both at the nine points, and `doc/qrange.md` describes
them.

The sizing reads gm/ID curves of `sg13_lv_nmos` and the resistance of rppd
from `tables/`, which `make tables` regenerates from the kit's models and
which `doc/tables.md` describes. The pair and the loop's wide device are
read with their sources above the bulk, as they sit in the filter. The
tap decoupling's figures come from the tables that
`make decoupling-table` writes.

## Sign-off

The project needs the `signoff` command, which judges what the project has
built: the kit's DRC, Magic and netgen LVS, extraction, the specification's
benches and the planted faults in `tests/faults/`. Its configuration is
`signoff/bpf3.toml`. Only a run whose last line is `SIGNOFF PASS` is signed
off. Items not yet built stand in `signoff/pending`, and while it holds a row
the run ends in `SIGNOFF OPEN` at best.
