## Calibration

Every filter bench sets the filter's f and Q codes with one shared ngspice
script, `benches/calibration.ctl`, before it measures anything. The bench
includes the script inside its own `.control` block with the line
`.include $ROOT/benches/calibration.ctl`, and `signoff` puts the project's
root in place of `$ROOT`. The script leaves the kept codes on the code pins,
so the analyses that the bench runs after it see the calibrated filter.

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
must run its own analysis before it reads a node.

### Operation

Each probe of the script is one AC analysis of 201 points from 0.8 to 1.2
times the centre. From S21 it takes the passband peak as the greatest |S21|
in the window, the -3 dB edges found outward from the peak, the centre as
the geometric mean of the edges, the fractional bandwidth, and the group
delay at the peak. The group delay comes from the phase of the ratio of S21
at the points on either side of the peak, because an unwrapped phase can
flip the sign of a sharp pole. A probe is admissible when that group delay is
positive, which means that its response shows no right-half-plane pole.

The script then runs four successive approximations, in which a higher f
code gives a lower f0.

| Step | Code searched | Analyses | A trial code is kept when |
|---|---|---|---|
| 1 | f code, its three upper bits, at Q code 0 | 3 | its centre is at or above the target |
| 2 | Q code, all five bits, at the f code of step 1 | 5 | it is admissible |
| 3 | Q code up to the admissible top of step 2 | 5 at most | it is admissible and its peak S21 is at most 0 dB |
| 4 | f code, all four bits, at the Q code of step 3, and then the neighbouring f code | 5 | its centre is at or above the target |

Every probe of step 1 must be admissible. After step 4 the script keeps
whichever of the last f code and its neighbour across the centre has its
centre nearer the target, and the kept code must be admissible. With equal
distances it keeps the lower code.

Step 3 never probes a code above the admissible top. Past the onset the AC
peak of S21 falls again, so an oscillating code can read below 0 dB, and a
trial above the top therefore counts as too high without an analysis. The
script runs at most 18 analyses, which leaves two for the bench within the
plan's 20. A bench or test can lower the limit with `set cal_limit = N`
ahead of the include, and a limit that is not a whole number from 1 to 18
fails.

### What it prints

At the end the script prints four figures, which also stay in the constants
plot.

| Figure | Meaning |
|---|---|
| `cal_f_code` | The kept f code, 0 to 15 |
| `cal_q_code` | The kept Q code, 0 to 31 |
| `cal_q_top` | The highest admissible Q code found in step 2 |
| `cal_analyses` | The number of AC analyses that the script ran |

Each probe also prints a trace line such as
`calibration probe 4 q top: f code 6, Q code 16, peak 5.57 dB at 1574.8 MHz, ...`
with its edges, centre, bandwidth, group delay and verdict. Neither the trace
nor the closing line has the `name = number` form, so `signoff` reads no
figure from them.

### Failures

The script fails when Q code 0 is not admissible, when a probe has no peak
inside the window or no -3 dB edge on either side, when an analysis makes no
plot or stops short of 201 points, when S21 or a measure is not a finite
number, when the limit is reached, when the kept f code is not admissible,
and when an input of the table above is missing. It then prints one line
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
do not show at all. The final code therefore still needs the kick of the
response bench. The admissible top is found at the f code of step 1, and
only the kept code is checked at the final f code.

The searches assume that f0 falls with the f code, that admissibility ends at
one code, and that the peak S21 rises with the Q code below that code. The
peak is the greatest of the 201 points, so it can read low by a fraction of
a dB on a narrow peak, about 0.01 dB for a passband of 60 MHz.

### Tests

`tests/calibration.test` runs the script in 39 cases on a synthetic filter
of ideal elements, `tests/cases/calibration/synthetic.spice`. It is one
parallel tank, whose right codes follow from closed forms, with an optional
second tank for a second peak. The cases
cover the normal filter, a first Q probe past the onset that reads below
0 dB, an onset one code above the target, a code reading 0.05 dB above and
below 0 dB, two peaks in both orders with the negative group delay on the
higher or the lower one, the nearer f code on both sides, the limit of
analyses, the edge of the window, a NaN response, an analysis that stops
part of the way, and missing inputs. Each case is one ngspice run with one
thread, and the whole file takes about 4 s.
