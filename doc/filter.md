# The filter

`tauvane::bpf3 filt -f0 1.55e9 -bw 0.05` builds the trimmed, Q-enhanced
third-order bandpass filter. Three resonators are coupled in a row by the
capacitive inverters C01, C12, C12 and C01, and the signal is single-ended
on the X node of each resonator. The call runs the sizing of
`tauvane::size` (`doc/sizing.md`), checks that the project's cells xcp,
qdac, ftrim and lres are drawn as the sizing needs them, and writes the
filter as a schematic of those cells and the kit's devices. Its layout is
not drawn yet, so the call writes the xschem symbol and schematic,
`build/xschem/filt.sym` and `build/xschem/filt.sch`, and the netlist that
xschem makes from them, `build/spice/filt.spice`. `designs/filter.tcl`
holds the call, and `make views` runs it after the primitives.

![The schematic of filt](filt_schematic.svg)

The picture is `doc/filt_schematic.svg`, which `make filter-picture` draws
from the built schematic. Its first three rows are the three resonators,
each of a spiral, a pair, a Q mirror, an f0 bank, the fixed MIM and the
balancing MIM. The rows below hold the inverters, the tap decoupling and
the loop reference.

## The call

| Option | Default | Meaning |
|---|---|---|
| `-f0` | 1.55e9 | centre frequency in Hz, a plain decimal with an optional exponent |
| `-bw` | 0.05 | ripple bandwidth of the prototype, as a fraction of f0 |

A bad option stops the call with an error that names the option, and
nothing is written to `build/`. This holds for an f0 or a bandwidth that
the sizing cannot reach (`-f0 0`, `-f0 10e9`, `-bw 0`, `-bw 0.5`), for
numbers that are not plain decimals (`0x10`, `1.55e9x`), and for unknown
options. A cell that is not built, or one whose pair width, mirror unit,
base, bank unit or spiral geometry differs from the sizing's, also stops
the call, with the cell, the device and both values in the message.
`tests/bpf3.test` holds these errors and the netlist's contents.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked by C01 |
| rfout | output | 50 ohm RF output, DC-blocked by C01 |
| q0 to q4 | input | Q code, 1.2 V CMOS levels |
| f0 to f3 | input | f0 code, 1.2 V CMOS levels |
| vdd | supply | 1.2 V, which also carries the spirals' centre taps |
| vss | supply | ground and substrate |

## The schematic

Each resonator has these parts, all on its nodes X and Y. Only X carries
the signal, so Y has a balancing MIM to vss equal to the coupling on X.

| Part | Instance | Value at 1.55 GHz and 5 % |
|---|---|---|
| spiral, LA on X, LB on Y, LC on vdd | `xl1` to `xl3`, lres | 4 turns, 8 um, 2.1 um, 125 um |
| cross-coupled pair across X and Y | `xp1` to `xp3`, xcp | 2 x 80 um at L = 0.13 um |
| Q mirror into the pair's tail | `xq1` to `xq3`, qdac | unit 6.32 um, base 23 |
| f0 bank across X and Y | `xb1` to `xb3`, ftrim | unit 7.85 um, 4 bits |
| fixed MIM across X and Y | `CF1_0` to `CF3_1` | 1403.0 fF at the ends, 1610.2 fF in the middle, two squares each |
| balancing MIM from Y to vss | `CB1` to `CB3` | 1318.7 fF at the ends, 904.4 fF in the middle |

The inverters are `CI1` from rfin to X1, `CC1` from X1 to X2, `CC2` from X2
to X3 and `CI2` from rfout to X3, with 1127.8 fF for C01 and 452.2 fF for
C12. Every MIM is a square `cap_cmim`, its side found from the sizing's
capacitance at tt with the area and edge capacitance of the kit's model,
and snapped to 0.02 um so that the generator, which centres a MIM on its
origin, keeps its edges on the grid. Magic's generator draws sides of at
most 30 um and clips a larger one with only a message, so a capacitance
that needs more is split into equal squares. Only the fixed MIMs are,
into two squares of 21.58 um at the ends and 23.12 um in the middle. The
top plates of C01 face the ports.

One constant-gm loop serves the three Q mirrors. The wide device `MW`
(96 um at L = 0.5 um, four times the mirror's diode) carries the rppd `R`
(1 um by 2.89 um) in its source, and the PMOS mirror `MP0` to `MP3`
(80 um at L = 1 um) feeds qdac's diode in each mirror. The first diode
closes the loop. The start-up path `MS1` to `MS3` lifts the loop out of
its off state, as in `doc/qrange.md`. Had the sizing chosen the plain
reference, each mirror would take an rppd from vdd into its diode.

### Tap decoupling

Each centre tap has its own decoupling to vss, sized by the sizing with
the kit's devices (`doc/sizing.md`, "The tap decoupling"). It is one
`sg13_lv_nmos` used as a MOS capacitor, 704 fingers of 10 um at L = 1 um
(`MD1` to `MD3`), under 12 `cap_cmim` of 27.94 um square (`CD1_0` and so
on). It gives 100.15 to 105.56 pF at f0 over the nine points with
0.026 to 0.041 ohm in series. The footprint is estimated from the
generators' pitches at 92.0 um by 121.8 um with its ptap ring, 11,204 um2
for each tap and 33,600 um2 for the three. No layout of it is drawn yet.
100 pF of MIM alone would take about 67,000 um2 for each tap.

## The response bench

`benches/response.sch` is an xschem testbench, which `make views` netlists
into `build/benches/response.spice` for `signoff`. The filter instance is
`xfilt`. The source is 2 V behind 50 ohm, so v(rfout) is S21 and
v(rfin) - 1 is S11. Both ports and the supply return to ground. The
block's vss reaches ground through the lead Lvss, which therefore lies in
the signal return, and the supply feeds vdd through the lead Lvdd. The
code pins' sources sit on the block's vss, as registers on the block's
supply would. Both leads are 2 nH, the value from 0.02 to 2 nH that leaves
the least rejection at 2f0 (see "The shared supply return"). The bench
includes `build/benches/couplings.spice`, the K elements of the spirals'
stray coupling at the filter's pitch (see "Stray coupling").

The bench first calibrates both codes with the shared script of the next
section. It then reads the supply current at the calibrated codes, reads
the passband from the calibration's own analysis of the kept codes (201
points from 0.8 to 1.2 f0), runs one AC analysis of 201 points from 0.5 to
3.5 f0 for the stopband, and prints these figures.

| Figure | Meaning |
|---|---|
| `f0_mhz` | the geometric mean of the -3 dB edges, found outward from the passband peak |
| `fbw_pct` | the distance of the edges over f0 |
| `s21_db` | S21 at the passband peak |
| `rej_2f0_db` | the lower of the peak and 0 dB, less S21 at twice the measured f0 |
| `rej_wide_db` | the same reference less the greatest S21 from 1.1 to 3 times the measured f0 |
| `rl_in_db` | the input return loss at the measured f0 |
| `idd_ma` | the supply current from 1.2 V at the calibrated codes |
| `f_code`, `q_code` | the calibrated codes |
| `f_end` | 1 when the f code ended on code 15 with the centre still above the target, -1 when it ended on code 0 with the centre still below it, and 0 otherwise |

The bench lowers the calibration's limit to 19 AC analyses, so a run has
at most 20.
Note that the stopband sweep has a point every 23 MHz, so a spur narrower
than that could fall between its points.

## Calibration

Every filter bench sets the filter's f and Q codes with one shared ngspice
script, `benches/calibration.ctl`, before it measures anything. The bench
includes the script inside its own `.control` block with the line
`.include $ROOT/benches/calibration.ctl`, and `signoff` puts the project's
root in place of `$ROOT`. The script leaves the kept codes on the code pins,
so the analyses that the bench runs after it see the calibrated filter.

The codes hold only at the temperature and supply at which the calibration
found them, and the filter must be calibrated again when either moves,
because codes found at 27 C and held at -40 C or at 80 C miss the binding
rows.

### What the bench provides

The script reads the bench through the names below, which every filter bench
must use.

| Name | What it is |
|---|---|
| `rfin`, `rfout` | The filter's ports. The RF source is 2 V ac behind 50 ohm into `rfin`, and `rfout` has 50 ohm to ground, so S21 is `v(rfout)`. |
| `vq0` to `vq4`, `vf0` to `vf3` | One DC source from each code pin to ground, starting at dc 0. |
| `.csparam centre` | The target centre frequency in Hz. It is not named f0, because `f0` to `f3` and `q0` to `q4` are the nodes of the code pins. |
| `.csparam logic_high` | The voltage of a logic one, the 1.2 V supply. |

Names that start with `cal_` belong to the script, both vectors and
variables. The script ends with the constants plot current, so the bench
must run its own analysis, or make the plot that `cal_kept_plot` names
current, before it reads a node.

### Operation

Each probe of the script is one AC analysis of 201 points from 0.8 to 1.2
times the centre. From S21 it takes the passband peak as the greatest |S21|
in the window, the -3 dB edges found outward from the peak, the centre as
the geometric mean of the edges, the fractional bandwidth, and the group
delay at the peak. The group delay comes from the phase of the ratio of S21
at the points on either side of the peak, because an unwrapped phase can
flip the sign of a sharp pole. A probe is admissible when that group delay is
positive. Admissibility does not show that the response has no
right-half-plane pole.

The script then runs four successive approximations and a last Q search,
in which a higher f code gives a lower f0.

| Step | Code searched | Analyses | A trial code is kept when |
|---|---|---|---|
| 1 | f code, its three upper bits, at Q code 0 | 3 | its centre is at or above the target |
| 2 | Q code, all five bits, at the f code of step 1 | 5 | it is admissible |
| 3 | Q code up to the admissible top of step 2 | 4 at most | it is admissible and its peak S21 is at most 0 dB |
| 4 | f code, all four bits, at the Q code of step 3, and then the neighbouring f code | 5 at most | its centre is at or above the target |
| 5 | Q code at the kept f code, one code at a time from the Q code of step 3 | one more than the codes moved | it is admissible and its peak S21 is at most 0 dB |

Every probe of step 1 must be admissible. After step 4 the script keeps
whichever of the last f code and its neighbour across the centre has its
centre nearer the target. With equal distances it keeps the lower code.

The loss moves with the f code, because the spiral's loss rises as the
frequency falls, so step 5 searches the Q code again at the kept f code.
When the Q code of step 3 passes there, the script steps up while the next
code passes and is at or below the admissible top. When it fails there, the
script steps down until a code passes. The kept Q code is then the highest
code at the kept f code that is admissible, peaks at or below 0 dB and lies
at or below the top, as long as the peak rises with the Q code below the
top.

Steps 3 and 5 never probe a code above the admissible top, and a trial
above it counts as too high without an analysis, because past the onset the
AC peak of S21 falls again and an oscillating code can read below 0 dB.
The top is not a bound on the onset, however, because a transient kick at
the admissible top can grow. The kept code rests on its peak at or below
0 dB and on the kick (see "What the admissibility test cannot see").

The script keeps a record of every analysis by its f and Q code and reads
a pair that it has already simulated from the record. The first probe of
step 3 is always the first of step 2, the neighbour of step 4 has always
been probed unless the search ended on f code 0, and step 5 starts from a
pair that step 4 probed. Steps 1 to 4 therefore need 17 analyses at most,
and step 5 one more than the codes it moves. The limit is 20 analyses
over the whole script. A bench that runs AC analyses of its own lowers it
with `set cal_limit = N` ahead of the include, as the response bench does
to 19, and a limit that is not a whole number from 1 to 20 fails. In the
runs of the next sections no calibration needed more than 19.

### What it prints

At the end the script prints five figures, which also stay in the constants
plot, and sets the variable `cal_kept_plot` to the name of the plot of the
kept codes' analysis.

| Figure | Meaning |
|---|---|
| `cal_f_code` | The kept f code, 0 to 15 |
| `cal_q_code` | The kept Q code, 0 to 31 |
| `cal_q_top` | The highest admissible Q code found in step 2, the ceiling of steps 3 and 5 and not a bound on the onset |
| `cal_analyses` | The number of AC analyses that the script ran |
| `cal_f_end` | 1 when the kept f code is 15 and the kept centre lies above the target, -1 when it is 0 and the centre lies below, 0 otherwise |

Each probe also prints a trace line such as
`calibration probe 4 q top: f code 6, Q code 16, peak 5.57 dB at 1574.8 MHz, ...`
with its edges, centre, bandwidth, group delay and verdict, and each pair
read from the record a line such as
`calibration reuse of probe 4 q search: f code 6, Q code 16, peak 5.57 dB, ...`.
Neither the trace nor the closing line has the `name = number` form, so
`signoff` reads no figure from them.

### Failures

The script fails when Q code 0 is not admissible, when a probe has no peak
inside the window or no -3 dB edge on either side, when an analysis makes no
plot or stops short of 201 points, when S21 or a measure is not a finite
number, when the limit is reached, when step 5 steps below Q code 0, and
when an input of the table above is missing. It then prints one line
that starts with `calibration failed:` and gives the reason, and it ends
ngspice with `quit 1`, so that nothing after it prints a figure.

### What the admissibility test cannot see

The group delay at the peak sums the contributions of all poles and zeros.
A right-half-plane pole far from the peak, a real one, or one whose pull on
the delay is outweighed by the stable poles near the peak can leave the
delay positive. A right-half-plane zero adds positive delay and can hide
such a pole, and a left-half-plane zero close to the peak can make a stable
code read as not admissible. A mode that does not reach `rfout`, such as a
common-mode oscillation, and an oscillation that only starts at large signal
do not show at all. A code at the admissible top can itself oscillate. With the
extracted cells and 2 nH in each lead, a transient kick at the top of
step 2 grows at several of the nine points, and at tt and -40 C it also
grows at codes some way below the top. The kept code therefore still needs
the kick of the response bench, which is not built yet. The admissible top is
found at the f code of step 1 and is not searched again at the kept f code,
where step 5 checks each code it probes.

The searches assume that f0 falls with the f code, that admissibility ends at
one code, and that the peak S21 rises with the Q code below that code. The
peak is the greatest of the 201 points, so it can read low by a fraction of
a dB on a narrow peak, about 0.01 dB for a passband of 60 MHz.

### Tests

`tests/calibration.test` runs the script in 51 cases on a synthetic filter
of ideal elements, `tests/cases/calibration/synthetic.spice`. It is one
parallel tank, whose right codes follow from closed forms, with an optional
second tank for a second peak, and a loss that can move with the f code.
The cases cover the normal filter with its count of analyses and its
records, a first Q probe past the onset that reads below 0 dB, an onset one
code above the target, a code reading 0.05 dB above and below 0 dB, two
peaks in both orders with the negative group delay on the higher or the
lower one, the nearer f code on both sides, a loss that rises and one that
falls with the f code, a last Q search that stops at the top, that walks
down, that finds no code and that runs out of analyses, a centre beyond
code 15 and beyond code 0 and one just inside each, the plot of the kept
codes, the limit of analyses, the edge of the window, a NaN response, an
analysis that stops part of the way, and missing inputs. With the loss
that moves with the f code, the script as it was before step 5 keeps Q code
24 where 25 is right and 9 where 8 is right, in a run of the two cases
against the earlier script. Each case is one ngspice run with one thread,
and the whole file takes about 3 s.

## The figures at the nine points

`signoff run signoff/bpf3.toml --only spec` (signoff 1.6c, ngspice-45)
simulated the schematic at the nine points and in 40 mismatch samples at
tt and 27 C, each run calibrated on its own, with the bench's 2 nH in each
lead. At ss and 80 C the calibration failed, because at f code 8 and Q
code 0 the greatest S21 lay on the window's upper edge. The lead in the
signal return couples the ports directly, and at that lossy first probe
the response showed two peaks, at 1348 and 1519 MHz, around a notch at
1442 MHz and a rise towards 1.2 f0. The items f0, fbw, s21, idd and
rej_2f0 on the schematic therefore fail at that point. rej_2f0 misses
30 dB at every point, and both stand in `signoff/pending` with their
figures.

This run used the schematic cells, and its eight points that calibrate
hold for them only. With xcp, qdac and ftrim taken from their Magic
extraction and lres from its own extraction, as the rows after extraction
will run them, the calibration with 2 nH in each lead also fails at tt and
80 C. There a probe of step 1 has its greatest S21 on the window's edge,
while with the schematic cells the same probe peaks inside the window.

| Point | f code | Q code | top | analyses | f_end | f0 (MHz) | fbw (%) | S21 (dB) | rej_2f0 (dB) | rej_wide (dB) | rl_in (dB) | idd (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 8 | 8 | 19 | 15 | 0 | 1556.1 | 6.93 | -0.10 | 5.65 | 2.27 | 24.11 | 2.953 |
| tt 27 C | 8 | 15 | 27 | 17 | 0 | 1546.4 | 6.46 | -0.18 | 5.79 | 2.46 | 34.95 | 4.350 |
| tt 80 C | 8 | 21 | 31 | 17 | 0 | 1538.6 | 6.01 | -0.24 | 5.90 | 2.60 | 39.01 | 5.782 |
| ss -40 C | 4 | 12 | 26 | 18 | 0 | 1543.5 | 7.49 | -0.21 | 5.24 | 2.29 | 16.94 | 2.706 |
| ss 27 C | 3 | 19 | 31 | 19 | 0 | 1549.1 | 7.19 | -0.34 | 5.22 | 2.46 | 18.33 | 3.963 |
| ss 80 C | | | | | | | | | | | | |
| ff -40 C | 15 | 3 | 10 | 15 | 0 | 1544.7 | 6.31 | -0.91 | 5.57 | 1.47 | 25.21 | 3.065 |
| ff 27 C | 14 | 9 | 15 | 17 | 0 | 1546.7 | 5.86 | -0.34 | 6.22 | 2.24 | 21.20 | 4.479 |
| ff 80 C | 13 | 13 | 27 | 16 | 0 | 1550.4 | 5.66 | -0.96 | 5.66 | 1.79 | 19.55 | 5.765 |

In the 40 samples f0 lies from 1545.9 to 1547.0 MHz, fbw from 6.36 to
6.60 %, S21 from -0.93 to -0.01 dB, rej_2f0 from 5.04 to 5.96 dB and idd
from 4.256 to 4.386 mA. The calibrations of that run took 15 to 19
analyses.

The same bench with 0.07 nH in each lead, from the lead sweep below, meets
every binding row at all nine points. Its codes are the ones that the
calibration keeps on a filter whose leads hardly touch it.

| Point | f code | Q code | f_end | f0 (MHz) | fbw (%) | S21 (dB) | rej_2f0 (dB) | rl_in (dB) | idd (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 9 | 8 | 0 | 1551.2 | 6.55 | -0.46 | 38.42 | 16.6 | 2.953 |
| tt 27 C | 8 | 14 | 0 | 1553.9 | 6.29 | -0.73 | 38.21 | 15.2 | 4.248 |
| tt 80 C | 8 | 20 | 0 | 1544.8 | 5.98 | -0.73 | 38.39 | 14.2 | 5.663 |
| ss -40 C | 4 | 11 | 0 | 1553.0 | 7.13 | -0.46 | 37.88 | 22.3 | 2.638 |
| ss 27 C | 4 | 19 | 0 | 1542.6 | 6.74 | -0.73 | 37.82 | 19.5 | 3.963 |
| ss 80 C | 3 | 25 | 0 | 1549.9 | 6.46 | -0.35 | 38.19 | 18.6 | 5.250 |
| ff -40 C | 15 | 3 | 1 | 1551.8 | 6.02 | -0.66 | 38.89 | 13.1 | 3.065 |
| ff 27 C | 14 | 8 | 0 | 1552.4 | 5.84 | -1.44 | 38.17 | 12.3 | 4.357 |
| ff 80 C | 13 | 13 | 0 | 1556.6 | 5.47 | -0.50 | 39.13 | 11.2 | 5.765 |

At ff and -40 C with 0.07 nH the f code ends on code 15 with f0 still
1.8 MHz above the target, so `f_end` is 1 and the bank has no code to spare
there. With 2 nH the same point keeps code 15 with f0 5.3 MHz below the
target, so `f_end` is 0. The bank is re-centred on the
extracted filter in the layout step, not here. The f codes of the nine
points lie from 3 to 15 with either lead, so the bank's other end keeps 3
codes.

The kept Q code is the highest that passes at its kept f code. The trace
lines of the runs give the peak S21 at the kept code and at the code above
it, read from each run's records.

| Point | peak at the kept Q code, 2 nH | at the code above | peak at the kept Q code, 0.07 nH | at the code above |
|---|---|---|---|---|
| tt -40 C | -0.10 dB | +0.91 dB | -0.46 dB | +0.68 dB |
| tt 27 C | -0.18 dB | +0.87 dB | -0.73 dB | +0.42 dB |
| tt 80 C | -0.24 dB | +0.82 dB | -0.73 dB | +0.43 dB |
| ss -40 C | -0.21 dB | +0.57 dB | -0.46 dB | +0.39 dB |
| ss 27 C | -0.34 dB | +0.46 dB | -0.73 dB | +0.13 dB |
| ss 80 C | | | -0.35 dB | +0.53 dB |
| ff -40 C | -0.91 dB | +0.50 dB | -0.66 dB | +1.01 dB |
| ff 27 C | -0.34 dB | +1.17 dB | -1.44 dB | +0.12 dB |
| ff 80 C | -0.96 dB | +0.49 dB | -0.50 dB | +1.21 dB |

Every code above is admissible and peaks above 0 dB, so each kept code is
the highest at or below 0 dB, and none reached its top. The same holds in
the 40 samples of the run above, and with 0.07 nH in every run of
`signoff sim signoff/bpf3.toml response --corner C --at temp=T --at
lead=0.07e-9 --schematic` at the nine points, which also ran 40 samples at
each point. At tt and 80 C the Q code is now 20 with
0.07 nH, against 18 before the last Q search, and S21 rose from -2.78 to
-0.73 dB.

`make benchmark` prints the seconds of one response run on one core at ss
and 80 C, whose budget is 40 s. With the bench's 2 nH that run fails its
calibration, so the target ends with an error and prints no time.
`make benchmark LEAD=0.07e-9` printed 1.51 s here for the schematic. No
test asserts a time.

## The common-mode resonance

`benches/common_mode.tcl` (`make common-mode`, and `tests/common_mode.test`
in `make unit`) builds one resonator of our cells with the rail, the
20 pH connection and the tap decoupling of kit devices, drives X and Y
together in AC, and compares each resonance with the sizing's within 5 %.
At the sizing's lowest case, ff and -40 C, an end resonator, code 15 and
0.07 nH of rail, there are two. The rail against the decoupling resonates
at 1.616 GHz in ngspice against 1.618 GHz in the sizing, and the spiral's
halves against the nodes at 6.820 against 6.843 GHz. Both agree within
0.4 %, but the first is 1.04 f0 and misses the 3.5 f0 bar. It is a listed
miss of both tests, and `signoff/pending` holds it as
brief:miss:size_common_mode and brief:miss:common_mode_worst.

The spiral's own mode keeps the bar. Its lowest case is ss and 80 C, code
15 and 1 nH of rail, at 5.874 GHz in the sizing and 5.808 GHz (3.747 f0)
in ngspice. The tank of the rail and the decoupling exists at any rail,
and it sweeps through the band as the rail changes (1.2 f0 at 0.05 nH,
0.9 f0 at 0.1 nH, 0.67 f0 at 0.2 nH for one tap). The decoupling of the
study had 0.2 ohm in series and damped it, while the kit's devices leave
only 0.026 to 0.041 ohm. In the response bench swept over the leads
(below) the lead in the signal return, not this tank, sets the rejection,
but the lower stopband is not covered by any row, and whether to damp the
decoupling on purpose is open.

## Second simulation of the response

`benches/second_response.tcl` (`make second-response`, and
`tests/second_response.test` in `make unit`) compares the schematic with
the sizing's ideal inverter-coupled filter at tt and 27 C, both at the
sizing's own codes and without calibration. Calibration pulls f0 to the
target whatever the capacitance, so only a run at fixed codes can show a
capacitance that the sizing got wrong.

The codes are the sizing's f code, 7, and its Q code at -3 dB, 12.65,
rounded up to 13, the first whole code that meets the loss. We do not
compare at the code of cancellation, because there the resonator's net
conductance is near zero and of either sign, so its unloaded Q, which
sets the ideal filter's loss, is not defined. The script writes its own
deck from `build/spice/filt.spice` and the cells under it, with 50 ohm
ports, an ideal supply and the codes on fixed sources. It leaves out the
supply leads and the spirals' stray couplings, as the sizing does, and
it does not read the response bench.

### The loss of the ideal filter

One resonator of the filter's netlist at the same codes, driven across
X and Y with the sizing's load on X, gives its resonance, its unloaded Q
as (w/2) dB/dw over G, and the slope of G against frequency, which we
call the tilt. Near the Q code the net loss is the small difference of
the spiral's loss, which falls with frequency, and the pair's negative
conductance, so it crosses zero inside the passband. The tilt therefore
shapes the passband as much as the Q does. With the tilt of the sizing's
spiral model in place of the measured one, the schematic's bandwidth came
out 18 % over the ideal filter's, in a scratch run of the script's
procedures that is not kept.

Each resonator of the ideal filter of `benches/ladder_peer.tcl` gets a
series resistance in its halves that gives the measured tilt, and a flat
conductance across its tank that gives the measured unloaded Q. The
spiral's own Q is only 6.28, so a resistance added to the lossless
halves would lower the resonance by about 1/(2Q^2), 1.3 %, and it
would lower the slope b_X as well, which sets the coupling of the
inverters. The script therefore shortens the halves and adds tank
capacitance so that the lossy resonator keeps the lossless one's
susceptance and slope across X and Y at f0.
`tests/second_response.test` holds such a resonator, driven at X, to
the sizing's resonance within 0.05 % and to its b_X within 0.5 %, and
holds the measure to a tank of known Q, resonance and tilt within 0.5 %.

### Figures

The limits are 1 % on f0 and 2.5 % on the 3-dB bandwidth, each in
percent of the ideal filter's. C12 10 % high widens the passband by
about 5 %, which the bandwidth limit must fail. `make second-response`
printed these figures.

| Figure | Ideal | Schematic | Difference |
|---|---|---|---|
| f0 | 1566.192 MHz | 1569.666 MHz | +0.222 % |
| 3-dB bandwidth | 85.590 MHz | 84.459 MHz | -1.321 % |

| Resonator | Resonance in the schematic | Resonance in the sizing | Unloaded Q | Conductance | Tilt |
|---|---|---|---|---|---|
| end | 1553.02 MHz | 1546.32 MHz | 140.0 | 0.1713 mS | -0.409 mS per 100 MHz |
| middle | 1553.09 MHz | 1546.32 MHz | 139.8 | 0.1714 mS | -0.409 mS per 100 MHz |

The schematic's resonance is taken across X and Y and the sizing's at X.
They are 0.43 % apart, so no capacitance of 1 % is missing from the
sizing's resonator. The passband, however, sits about 1 % above the
resonances in both filters, because the loss falls across it, and the
schematic's f0 at the sizing's codes is therefore 1.27 % above 1550 MHz.
The sizing puts the resonators on f0, not the passband. The calibration
at tt and 27 C, which aims the passband at 1550 MHz, ends at f code 8,
one above the sizing's, and we expect the same lift at the other points,
which have not been run this way. Note also that the sizing puts the
unloaded Q of 93.0 for 3 dB of loss at code 12.65, while the schematic's
resonators reach a Q of 140 at code 13.

`tclsh benches/second_response.tcl --scale PATTERN COUNT FACTOR` runs a
copy of the filter whose MIMs of matching names hold a factor more
capacitance, each still a square. These copies printed the following.

| Copy | f0 difference | Bandwidth difference | Verdict |
|---|---|---|---|
| `--scale 'XCC*' 2 1.1`, C12 10 % high | +0.113 % | +4.080 % | fails on the bandwidth |
| `--scale 'XCC*' 2 2`, C12 doubled | -0.237 % | +27.344 % | fails on the bandwidth |
| `--scale 'XCF*' 6 1.03`, the fixed MIMs 3 % high | -0.741 % | -3.136 % | fails on the bandwidth |

The fixed MIMs 3 % high lower the schematic's f0 by 0.98 %, so the f0
comparison passes them. The test that expects them to fail on f0 is a
listed miss in `tests/misses`. The fault `filter_c12_doubled` plants
doubled C12 MIMs in a copy of the project for `signoff`, which expects
`make second-response` to print `FAIL second response: bw outside the
limit`. The script prints one such line for each figure outside its
limit.

The stray-coupling study on the schematic calibrates the response bench,
so it lives in `studies/stray_coupling/schematic.tcl`, which
`make stray-coupling` runs.

## Stray coupling

`benches/couplings.tcl` finds the spirals' pitch, the least on a 5 um grid
at which the Greenhouse coupling of neighbours is at most 0.5 %. It is
375 um, with M = -0.018070 nH (0.4803 %) between neighbours and
-0.001917 nH between the outer two, and 370 um gives 0.5022 %. The three
spirals are translated copies, each with LA on X, so M is negative. The
script writes the couplings as K elements on the spirals' halves, each of
the four half pairs with k = M / (4 half), and `make views` writes them
into `build/benches/couplings.spice`. C12 is sized without them.
`studies/stray_coupling/` gives the method and the run on the sizing's
ideal filter.

On the schematic, `tclsh studies/stray_coupling/schematic.tcl` (part of
`make stray-coupling`) calibrated the response bench at tt and 27 C, with
its 2 nH leads, with no couplings and with them at both signs.

| Couplings | f code | Q code | f0 (MHz) | fbw (%) | S21 (dB) |
|---|---|---|---|---|---|
| none | 8 | 15 | 1548.58 | 5.382 | -0.13 |
| as drawn, M < 0 | 8 | 15 | 1546.39 | 6.459 | -0.18 |
| opposite sign, M > 0 | 8 | 15 | 1550.10 | 4.389 | -0.12 |

The stray coupling at the pitch moves fbw by +1.08 or -0.99 points, about
20 % of its value, and f0 by under 2.5 MHz. Both signs stay inside 4 to 8 %.

## The shared supply return

Because the signal is single-ended, most of the current that enters X
returns through the centre tap to VDD, which the three resonators share.
Any inductance of that rail puts a voltage on all three taps at once, and
X3 passes it to the output. The ideal-element study in `studies/vdd_return/`
shows the leak at 2f0 with the planned ladder. With 0.07 nH of rail and no
decoupling, S21 at 2f0 is -25.7 dB and rej_2f0 is 22.8 dB, which misses the
30 dB row. With 0.5 nH the rail resonates with the node capacitance near
2f0 and the rejection is gone.

The filter keeps these rules.

1. Each centre tap has its own decoupling capacitor to vss, placed beside
   its spiral. The study holds rej_2f0 at 48 dB for rails from 0.07 to 1 nH
   with 100 pF at each tap and a connection of 20 pH and 0.2 ohm. Values of
   5 and 20 pF must not be used, because they resonate with the rail near
   the passband. The final value is sized with the kit's devices.
2. The filter benches carry an estimated lead inductance in both VDD and
   VSS, the VSS lead between the block's vss and the ports' ground, swept
   from 0.02 to 2 nH, because extraction adds only capacitance and would
   pass a rail that fails on silicon.
3. The sizing code's check of the common-mode resonance, which must stay
   above 3.5 f0, includes the rail and lead inductance and the decoupling.
   Without decoupling, 0.5 nH of rail pulls that resonance to 3.27 GHz.

Note that 100 pF of MIM at about 1.5 fF/um2 takes about 0.07 mm2 for each
tap, so the decoupling needs a place in the block's 1.2 mm by 0.4 mm budget.

The response bench now carries the supply lead Lvdd in the feed and the
lead Lvss between the block's vss and the ground of both ports, so that
Lvss lies in the signal return. `signoff sim signoff/bpf3.toml response
--corner C --at temp=T --at lead=L --samples 0 --schematic` swept both
leads together over eleven values from 0.02 to 2 nH at the nine points.

| Lead (nH) | points calibrated | rej_2f0 (dB) | least S21 (dB) | f0 (MHz) | least rej_wide (dB) |
|---|---|---|---|---|---|
| 0.02 | 9 | 55.32 to 57.82, least at ff 27 C | -1.30 | 1546.3 to 1556.6 | 23.28 |
| 0.05 | 9 | 41.67 to 42.78, least at ss 27 C | -1.43 | 1542.8 to 1556.8 | 24.63 |
| 0.07 | 9 | 37.82 to 39.13, least at ss 27 C | -1.44 | 1542.6 to 1556.6 | 24.77 |
| 0.1 | 9 | 34.08 to 35.51, least at ss 27 C | -1.45 | 1542.4 to 1556.5 | 24.89 |
| 0.2 | 9 | 27.33 to 28.80, least at ss -40 C | -1.47 | 1544.3 to 1557.9 | 21.21 |
| 0.3 | 9 | 23.45 to 24.95, least at ss -40 C | -1.47 | 1544.0 to 1557.6 | 17.40 |
| 0.5 | 9 | 18.53 to 20.49, least at ss -40 C | -1.49 | 1541.4 to 1552.5 | 12.58 |
| 0.7 | 9 | 15.22 to 17.29, least at ss -40 C | -0.89 | 1542.7 to 1556.1 | 9.65 |
| 1 | 9 | 11.63 to 13.66, least at ss 27 C | -0.96 | 1542.0 to 1554.8 | 6.48 |
| 1.5 | 9 | 8.06 to 9.34, least at tt -40 C | -0.83 | 1541.1 to 1552.5 | 3.30 |
| 2 | 8 with the schematic cells | 5.22 to 6.22, least at ss 27 C | -0.96 | 1538.6 to 1556.1 | 1.47 |

The rejection at 2f0 falls by about 6.8 dB for each doubling of the lead,
because the current that the input port drives into the block returns
through Lvss, and the voltage across it reaches rfout through C01 and the
load. The tank of the rail and the tap decoupling no longer sets the worst
case, as it did while the lead sat only in the supply loop. The least
rejection is at the range's end, 2 nH, so the bench holds that value. At
2 nH the calibration fails at ss and 80 C, and with the extracted cells it
also fails at tt and 80 C (see "The figures at the nine points"). 30 dB at
2f0 holds up to about 0.15 nH in the signal return, between the 34.08 dB
at 0.1 nH and the 27.33 dB at 0.2 nH. The sweep ran on the schematic
cells, and the passband rows are met at every point and value at which
they calibrate.

So the filter meets its rejection only with its ports' ground returned to
its vss within about 0.15 nH, which on-chip ground pads beside each port
can give and a bond wire cannot. That is a change to the block's pins and
layout, and it is not made here. The study of the shared rail between the
taps with the kit's devices is also still open.

## The ideal ladder peer

The sizing derives the inverters C01 and C12 and the tank of each resonator
from a 0.1 dB Chebyshev prototype of order 3. We check those values against
an independent peer, a lossless LC ladder built from the same prototype by
the usual low-pass to bandpass transformation. In the ladder, g1 and g3
become shunt parallel LC and g2 a series LC, between 50 ohm ports. The
sizing's filter is simulated as `tauvane::size::ideal` gives it, with each
resonator made of two coupled halves of L_diff / (2 (1 + k)) between X, the
grounded centre tap and Y, C_tank across X and Y, and C_bal from Y to
ground. Both filters are ideal, so any difference between them comes from
the inverters, the narrow-band approximations behind them and the quarter
loading of the tank, and not from loss.

`benches/ladder_peer.tcl` writes both decks, runs each in ngspice with an
AC sweep of 20001 points from 0.5 to 1.5 f0, and measures three figures.
The 3-dB edges are taken 3 dB below the peak of S21. The centre frequency
is the geometric mean of the edges and the bandwidth is their difference.
The ripple is the highest gain less the least gain between the outermost
peaks of the passband, and a response with a single peak has none. The
bench prints each figure with its limit and ends with PASS or FAIL. It
exits with 1 on FAIL and with 2 when a run fails or a measure is missing
or garbled.

`make ladder-peer` gave these figures at 1.55 GHz and a 5 % ripple
bandwidth, for the starting spiral (L_diff = 4.021 nH at 1.55 GHz and 27 C,
k = 0.726).

| Figure | Ladder | Inverter-coupled | Difference |
|---|---|---|---|
| f0 | 1550.000 MHz | 1551.154 MHz | +0.074 % |
| 3-dB bandwidth | 107.586 MHz | 108.664 MHz | +1.002 % |
| Ripple | 0.1000 dB | 0.0962 dB | -0.0038 dB |

All three are inside the bench's limits. The ladder's 3-dB bandwidth is
also the closed form of the prototype, 0.05 times the 3-dB edge 1.3882
times f0, or 107.587 MHz, which `tests/ladder.test` holds within 0.05 %.
With C12 doubled (`tclsh benches/ladder_peer.tcl build/ladder --c12-scale 2`)
the inverter-coupled filter gives 1503.987 MHz, 209.047 MHz and 4.3757 dB
of ripple, and all three comparisons fail.

Note that the ngspice measures carry seven significant digits, about 1 kHz
at the edges, which is far below the limits. The peer checks the sizing of
the inverters only. It holds no loss, no spiral model and no pair.

## The paper's Q

The reference filter ("Packaged CMOS Transmission Line Based Active
Bandpass Filter with High Stopband Suppression", Section 4) measured a
centre frequency of 1.53 GHz and a 3-dB bandwidth of 47.4 MHz, and states a
Q of 32.3, the centre frequency over the 3-dB bandwidth.
`tests/paper_q.test` reads these figures from `tests/fixtures/paper_q.txt`
and recomputes the Q with `tauvane::size::filter_q` as 32.28, which rounds
to the stated 32.3. With twice the bandwidth the Q is 16.14, and the test
expects the comparison with the stated Q to fail.

## Not yet built

- The filter's layout, its extraction and the rows on the extracted
  netlist, which stay in `signoff/pending`.
- The kicks of the response bench and the onset bench, so q_margin and
  q_margin_mc are not measured.
- The study of the shared supply return with the kit's devices.
- C12 sized with the stray couplings included.
- The noise and two-tone benches, `make cal`, `make mc` and `make datasheet`.
- The faults that quarter the mirror's unit and remove the bank's MSB.
