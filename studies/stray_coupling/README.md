# Stray coupling of the filter's spirals

The filter places its three spirals in a row as translated copies of lres, centre to centre at one pitch. Each spiral couples magnetically to its neighbours and, more weakly, to the spiral beyond. That coupling adds to the capacitive coupling of the inverters C12, whose design value is only about 4.6 %, so a small stray coupling moves the bandwidth. This study finds the pitch at which the coupling of neighbours is at most 0.5 %, writes the couplings as K elements for the response bench, and measures their effect on the sizing's ideal inverter-coupled filter.

## Pitch and couplings

`benches/couplings.tcl` runs `checks/greenhouse.py --trace` on `build/gds/lres.gds`, which sums the partial inductances of the drawn spiral and of a copy moved sideways along x. The coupling of a pair is 100 |M| / L, with L the Greenhouse sum of lres. The pitch is searched on a 5 um grid from the first grid point beyond the spiral's 201.6 um outer width to 1000 um. Each greenhouse run takes the bracket's ends and up to eight pitches spread inside it, and the search stops with an error after six runs, when no pitch up to 1000 um meets the limit, or when a pitch above the limit lies beyond one within it. A final run reads the pitch, the pitch one step closer and twice the pitch.

| Pair | Distance (um) | M (nH) | Coupling (%) | k on each pair of halves |
|---|---:|---:|---:|---:|
| Neighbours | 375 | -0.018070 | 0.4803 | -0.0041151 |
| Outer pair | 750 | -0.001917 | 0.0510 | -0.0004366 |
| Neighbours one step closer | 370 | -0.018896 | 0.5022 | |

The Greenhouse sum of lres is 3.762 nH, and the pi model's main inductance of each half (`half` in `build/models/inductor3.spice`) is 1.09778 nH at lres's geometry. The pitch is therefore 375 um, and 370 um is the case just past the limit. Copies side by side carry their currents in the same sense, so their mutual inductance is negative.

With `-write PATH` the script writes an ngspice include for a response bench whose filter instance is `xfilt`, whose spirals are `xl1`, `xl2` and `xl3` and whose lres holds its inductor3 as `XL1`. A differential current from LA to LB runs through both halves, La from a4 to LC and Lb from LC to b4, in their positive sense. The mutual inductance between the ports of two translated copies is then shared equally by the four pairs of their halves, each with k = M / (4 half). The first line of the file says that it is generated and by what. `-sign minus` writes every k with the opposite sign. `make couplings` writes both files as `build/couplings/plus.spice` and `build/couplings/minus.spice`.

`tests/couplings.test` puts the three spirals of the written file into a subcircuit instance `xfilt`, drives the first with a current from LA to LB and reads the open voltage across the others at 100 MHz. ngspice gives -0.018072 nH to the neighbour and -0.001917 nH to the outer spiral, within 0.02 % of the Greenhouse figures, and K lines of M / (2 half) give twice the mutual and fail the 2 % limit. At 1.55 GHz the test prints -0.018452 nH, 2.10 % more, because the capacitance C_s across each spiral raises the voltage across the ports. That rise belongs to the model and not to the K lines, so the test holds the figure at 100 MHz, well below the self-resonance.

## Deck

`stray_coupling.tcl` builds the ideal inverter-coupled filter of the sizing as `benches/ladder_peer.tcl` builds it, at 1.55 GHz and a 5 % ripple bandwidth with the starting spiral, which is lres. The differential inductance is 4.0623 nH, split into two halves of 1.17755 nH with k = 0.7249 between them. A resistor across X and Y of each resonator gives the unloaded Q at X that the sizing needs for 3 dB of loss, `tauvane::size::unloaded_q` of the prototype, 92.96. The script sets the resistor by passes on the sizing's own resonator admittance at X, and it comes to 3677.6 ohm in all three resonators.

The deck's halves lump the ladder's internal inductance into the main inductance, so they are larger than the model's `half`. The study therefore writes its own K lines on La1 to Lb3 with k = M / (4 x 1.17755 nH), which keeps the same M between the ports as the response bench's file. The design review's case sets M to 1.73 % of the differential inductance between neighbours and 0.22 % between the outer pair. At the pitch M is 0.4448 % and 0.0472 % of the differential inductance.

Each case is an AC sweep of 20001 points from 0.5 to 1.5 f0. As in the ladder peer, the 3-dB edges are taken 3 dB below the peak of S21, f0 is their geometric mean and the bandwidth their difference. The fbw is the bandwidth over f0.

## Results

`make stray-coupling`, which runs `tclsh studies/stray_coupling/stray_coupling.tcl` with `TCLLIBPATH` set to the tree, printed this table with ngspice-45.

| Case | k neighbours | k outer | f0 (MHz) | 3-dB bandwidth (MHz) | fbw (%) | fbw change (points) | Peak S21 (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|
| No stray coupling | 0 | 0 | 1551.29 | 102.34 | 6.597 | 0 | -2.96 |
| 375 um pitch, M < 0 | -0.0038364 | -0.0004070 | 1551.75 | 113.88 | 7.339 | +0.742 | -2.77 |
| 375 um pitch, M > 0 | 0.0038364 | 0.0004070 | 1550.83 | 90.74 | 5.851 | -0.747 | -3.21 |
| Design review, 1.73 % and 0.22 %, M < 0 | -0.0149204 | -0.0018974 | 1553.42 | 146.77 | 9.448 | +2.851 | -2.41 |
| Design review, 1.73 % and 0.22 %, M > 0 | 0.0149204 | 0.0018974 | 1548.98 | 57.33 | 3.701 | -2.896 | -4.57 |

At the 375 um pitch the stray coupling moves the fbw from 6.597 % to 7.339 % or 5.851 %, about 11 % of its value either way, and moves f0 by under 0.5 MHz. The design review's 1.73 % gives 9.448 % and 3.701 %, the 9.4 % and 3.7 % of the review. The change of fbw is close to proportional to the coupling, 1.67 points for each percent of M over the differential inductance at the pitch and 1.65 points at the review's figure.

Note that the three spirals as translated copies, each with LA on X, give M < 0, the sign of the Greenhouse sum and of `-sign plus`. That case widens the passband to 7.339 %, 0.66 points under the 8 % upper edge. The case M > 0 negates the outer pair as well, although a middle spiral connected the other way round would reverse only the neighbours' couplings.

## A given deck

The same script runs another deck with its K file, which must name that deck's inductors.

```sh
tclsh studies/stray_coupling/stray_coupling.tcl -deck build/benches/response.spice -k build/couplings/plus.spice
```

It runs the deck as it is, with `.include` of the K file before its `.control` line, and with a copy of the K file whose every k is negated. The copies of the deck, their logs and the kit's `.spiceinit` go beside the deck, so that the deck's own relative includes still resolve, and the negated K file goes to `-out` (`build/stray_coupling` by default). The deck must print `edge_low_hz` and `edge_high_hz`, as the ladder peer does, or `f0_mhz` and `fbw_pct`, each once. A run that fails, prints an error or a warning, or prints neither pair fails the study. A K line on an inductor that the deck lacks stops ngspice with a fatal error, which fails the study as well.

The study has not been run on the filter's schematic. This branch holds the ideal run above and the tests of the given-deck path on the ideal deck.

## Limits

- The Greenhouse sum moves the copy along x only and leaves the leads out. It prints the coupling to four decimals, and the search decides on the printed figure.
- The search holds the coupling to fall with the pitch only at the pitches that it measured.
- The equal k on the four pairs of halves reproduces the differential mutual inductance. The halves of a spiral lie at different distances from a neighbour, so the coupling of the common mode and of one half alone is not modelled.
- The K lines couple the model's main inductors only. The internal inductance of the ladder sections carries no stray coupling.
- The ideal deck holds a loss resistor for the tank and nothing of the pair, the bank or the parasitic capacitance, and C12 is the sizing's value without the stray coupling.

## On the filter's schematic

`schematic.tcl`, which `make stray-coupling` runs after the ideal filter,
calibrates the response bench at tt and 27 C with no couplings and with
the drawn couplings at both signs, and prints the codes, f0, fbw and S21
of each. `doc/filter.md` gives its figures under "Stray coupling".
