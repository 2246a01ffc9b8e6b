# Device tables

The sizing code takes the pair's gm and tail current, and the mirror's
reference resistor, from two tables of the kit's models. Both are generated
by `tables/generate.tcl` and committed beside it.

| File | Holds |
|---|---|
| `tables/sg13_lv_nmos.tsv` | gm/ID curves of `sg13_lv_nmos` at L = 0.13 and 0.5 um, per um of width |
| `tables/rppd.tsv` | the resistance of `rppd` at three widths and four lengths |

Each table covers the corners tt, ss and ff at -40, 27 and 80 C. Their MOS
and resistor sections are those that signoff runs for our corners, so ss
takes `res_wcs` and ff takes `res_bcs`. The first lines of each file give
the kit's sections, the sweep, the drawn geometry and the definition of
every column. Note that the capacitance columns are totals, with the
overlaps and, for cdd, the drain junction, and not PSP103's intrinsic
values of the same names.

## Generating

`make tables` runs the generator, which is not part of `make test`. It
writes one ngspice deck for each corner and temperature and each table into
`build/tables`, runs ngspice on one thread, and checks every value that
ngspice wrote before it replaces a table. All eighteen runs take about two
seconds. The tables must be regenerated when the kit's models change.

## Reading

The package reads the tables through `tauvane::tables`. A file is read and
checked whole on first use. A missing, empty or garbled file is an error
that names the file and its line.

| Procedure | Returns |
|---|---|
| `tauvane::tables::mos corner temp l vds` | one curve as a list of row dicts in vgs order; vds is 0.05, 0.6 or diode |
| `tauvane::tables::at corner temp l vds key value` | a dict of every column where key equals value, interpolated linearly between the two neighbouring rows; key is vgs, id or gm_id |
| `tauvane::tables::rppd corner temp w l` | the resistance in ohm; w must be a tabulated width, and l is interpolated, or extrapolated from the nearest two lengths |

For example, the pair's operating point at ss and 80 C for 7 uA per um of
width is `tauvane::tables::at ss 80 0.13 0.6 id 7e-6`.

A corner, temperature, length or vds that the table lacks is an error that
lists the values it has. So is a value outside the curve, and the error
gives the curve's range.

### Looking up gm/ID

vgs and id must rise over the whole curve. gm/ID does not fall over the
whole curve, because it peaks in weak inversion, at a vgs of 0 to 0.36 V
in our tables. It is therefore looked up on its falling part
only, from its last peak to the end of the curve, among the rows where id
is positive. A gm/ID that the curve also reaches below the peak is found in
stronger inversion, and a gm/ID above the peak is out of range. At ss and
-40 C gm/ID is also uneven below about 0.05 V of vgs, where the devices
carry less than 0.1 nA, and this rule keeps that part out of the lookup as
well.

## Tables for tests

`tauvane::tables::folder`, or else the environment variable
`TAUVANE_TABLES`, names another folder to read both files from. The tests
use it for the small cases in `tests/cases/tables/`.
