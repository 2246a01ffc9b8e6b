# Shared vdd return at 2f0

In bpf3 the centre tap of each spiral sits on VDD, and the three resonators share that rail. Because the signal is single-ended, most of the current that enters node X of a resonator returns through the tap, so any impedance in the rail puts a voltage on all three taps at once, and X3 passes it to the output. This study measures that leak at 2f0 with an ideal-element model of the filter and finds how much decoupling at the taps holds rej_2f0 at 30 dB or more.

The study uses ideal elements only. It is a bench for one hazard, not a model of the block, and the real filter must rerun it with the kit's devices and the extracted rail once the filter exists.

## Bench

`filter_ideal.cir` builds the planned ladder, C01, X1, C12, X2, C12, X3, C01, between two 50 ohm ports. Each resonator is a centre-tapped spiral made of two coupled halves (X to the tap and the tap to Y), a tank capacitor and a loss resistor across X and Y, and a balancing capacitor from Y to ground. The loss resistor is the net loss after Q enhancement, so the negative conductance of the pair is folded into it. The three taps join node `vdd_rail`, which reaches AC ground through `lrail`. Each tap can have its own decoupling branch to ground, made of `cdec` in series with 20 pH and 0.2 ohm.

The source is 2 V behind 50 ohm, so V(rfout) reads S21 directly.

| Element | Instances | Value | How it is set |
|---|---|---|---|
| Spiral half | `l1x` `l1y` `l2x` `l2y` `l3x` `l3y` | 1.1111 nH, k = 0.8 | Differential 2 Lh (1 + k) = 4 nH, common mode Lh (1 - k) = 0.222 nH per node |
| C01 | `c01a` `c01b` | 1.1820 pF | Inverter J01 |
| C12 | `c12a` `c12b` | 0.4845 pF | Inverter J12 |
| Tank, end resonators | `ct1` `ct3` | 1.9572 pF | C_res less (C01' + C12 + C_bal)/4, times ctrim |
| Tank, middle resonator | `ct2` | 2.1597 pF | C_res less (2 C12 + C_bal)/4, times ctrim |
| Balancing, end resonators | `cb1` `cb3` | 1.3724 pF | C01' + C12 |
| Balancing, middle resonator | `cb2` | 0.9691 pF | 2 C12 |
| Net loss | `rq1` `rq2` `rq3` | 3700.8 ohm | Qu / (w0 C_res) with Qu = 95 |
| Rail | `lrail` | 0 to 1 nH | Swept |
| Tap decoupling | `cd1` `cd2` `cd3` with `ld1`..`ld3`, `rd1`..`rd3` | 0 to 100 pF, 20 pH, 0.2 ohm | Swept |
| Ports | `rs` `rl` | 50 ohm | |

The values are the ones the run prints after trimming. C_res = 1/(w0^2 4 nH) = 2.6358 pF at 1.55 GHz, and C01' = 0.8879 pF is the shunt part of C01 with its 50 ohm port.

## Sizing

The inverters follow the capacitive-inverter procedure of Matthaei, Young and Jones (pp. 427-440), which Section 2 of "Packaged CMOS Transmission Line Based Active Bandpass Filter with High Stopband Suppression" cites. The prototype is a 0.1 dB Chebyshev of third order (g1 = g3 = 1.0316, g2 = 1.1474) at a ripple bandwidth w = 5 %. The susceptance slope at X is b_X = 4 w0 C_res = 0.1027 S, so

- J01 = sqrt(G0 w b_X / g1) = 9.977 mS and C01 = J01 / (w0 sqrt(1 - (J01/G0)^2)) = 1.182 pF,
- J12 = w b_X / sqrt(g1 g2) = 4.719 mS and C12 = J12 / w0 = 0.4845 pF.

The untrimmed ladder centred at 1552.4 MHz (first pass of the trim loop in the run log). The deck therefore scales both tank capacitors by `ctrim` in three passes with the rail grounded, which ends at ctrim = 1.0039 and a centre of 1550.0 MHz. The rail and decoupling cases keep that trim.

The ladder gave a sensible passband without changes to the sizing. With the loss removed (Qu = 1e9) the run measures 0.101 dB ripple, a 4.999 % ripple bandwidth and a 6.98 % 3-dB bandwidth. With Qu = 95 it measures 6.58 % and -2.90 dB at the peak.

## Running

```sh
cd studies/vdd_return
ngspice -b filter_ideal.cir
```

The run uses ngspice-45 on one thread (`set num_threads=1` in the control block) and takes about half a second. It prints every figure as a `name = number` line, one line for each case.

## Results

The table is the output of the run above, rounded. Each case is an AC sweep of 3001 points from 0.5 f0 to 3.5 f0.

| Lrail (nH) | Cdec (pF) | f0 (MHz) | fbw (%) | Peak S21 (dB) | rej_2f0 (dB) | rej_wide (dB) | at (MHz) | rej_low (dB) | at (MHz) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0 | 1550.0 | 6.58 | -2.90 | 74.0 | 25.7 | 1707 | 32.2 | 1395 |
| 0.07 | 0 | 1549.2 | 6.49 | -2.90 | 22.8 | 13.9 | 4647 | 30.7 | 1393 |
| 0.2 | 0 | 1547.6 | 6.30 | -2.90 | 11.1 | -0.9 | 4642 | 27.9 | 1392 |
| 0.5 | 0 | 1543.3 | 5.81 | -2.90 | -2.5 | -2.9 | 3272 | 22.8 | 1389 |
| 1 | 0 | 1534.5 | 4.87 | -2.87 | 1.1 | -2.8 | 2237 | 15.9 | 1380 |
| 0 | 5 | 1550.0 | 6.58 | -2.90 | 74.0 | 25.7 | 1707 | 32.2 | 1395 |
| 0.07 | 5 | 1549.1 | 6.48 | -2.90 | 17.3 | -0.9 | 4183 | 30.5 | 1393 |
| 0.2 | 5 | 1546.4 | 6.17 | -2.90 | 9.8 | -1.7 | 2494 | 26.9 | 1390 |
| 0.5 | 5 | 1603.5 | 13.25 | -1.54 | 17.6 | 5.8 | 1764 | 10.1 | 1443 |
| 1 | 5 | 1562.7 | 8.06 | -2.90 | 17.5 | 10.9 | 1719 | -1.8 | 1099 |
| 0 | 20 | 1550.0 | 6.58 | -2.90 | 74.0 | 25.7 | 1707 | 32.2 | 1395 |
| 0.07 | 20 | 1548.5 | 6.41 | -2.90 | 24.0 | 7.9 | 2269 | 29.8 | 1393 |
| 0.2 | 20 | 1556.1 | 7.27 | -2.90 | 28.3 | 15.7 | 1713 | 8.8 | 1366 |
| 0.5 | 20 | 1552.4 | 6.86 | -2.90 | 29.3 | 19.2 | 1708 | 6.5 | 873 |
| 1 | 20 | 1552.0 | 6.81 | -2.90 | 29.6 | 19.9 | 1708 | 28.9 | 775 |
| 0 | 50 | 1550.0 | 6.58 | -2.90 | 74.0 | 25.7 | 1707 | 32.2 | 1395 |
| 0.07 | 50 | 1552.0 | 6.83 | -2.90 | 38.3 | 19.6 | 1708 | 23.8 | 1397 |
| 0.2 | 50 | 1550.9 | 6.68 | -2.90 | 39.2 | 22.5 | 1707 | 19.9 | 888 |
| 0.5 | 50 | 1550.7 | 6.67 | -2.90 | 39.5 | 23.0 | 1707 | 35.2 | 1395 |
| 1 | 50 | 1550.7 | 6.66 | -2.90 | 39.6 | 23.1 | 1707 | 34.9 | 1395 |
| 0 | 100 | 1550.0 | 6.58 | -2.90 | 74.0 | 25.7 | 1707 | 32.2 | 1395 |
| 0.07 | 100 | 1550.4 | 6.63 | -2.90 | 48.3 | 24.0 | 1707 | 32.8 | 1046 |
| 0.2 | 100 | 1550.3 | 6.62 | -2.90 | 48.4 | 24.4 | 1707 | 33.5 | 1395 |
| 0.5 | 100 | 1550.3 | 6.62 | -2.90 | 48.5 | 24.4 | 1707 | 33.4 | 1395 |
| 1 | 100 | 1550.3 | 6.62 | -2.90 | 48.5 | 24.5 | 1707 | 33.3 | 1395 |

The figures are defined as follows.

- f0 is the midpoint of the two -3 dB edges, found outward from the passband peak, and fbw is their distance over f0.
- Peak S21 is the highest S21 from 0.85 f0 to 1.15 f0.
- rej_2f0 is the peak S21 (or 0 dB if the peak is above 0 dB) less S21 at twice the measured f0, as in the specification. Positive means rejection.
- rej_wide uses the same reference and the worst point from 1.1 to 3 times the measured f0, as in the stretch row. The column after it gives that point.
- rej_low uses the same reference and the worst point from 0.5 f0 to 0.9 times the measured f0. No specification row covers this range, and it is printed only to show resonances of the rail below the passband. A point near 1390 MHz is the passband skirt itself, not a resonance.

The rows with Lrail = 0 do not depend on Cdec, because the rail is then grounded.

The run also prints the leak path at 3.1 GHz with Lrail = 0.07 nH and no decoupling. The rail current is 1.41 times the source current, X3 swings 1.21 times the rail voltage, and S21 is -25.7 dB. With the balancing capacitors removed and the tanks kept, S21 at 3.1 GHz is -31.4 dB.

## Hand checks

C01 at 3.1 GHz has a reactance of 1/(2 pi x 3.1 GHz x 1.182 pF) = 43.4 ohm. The source and C01 are therefore 50 - j43.4 ohm, or 66.2 ohm, as the review states. Following the review's chain at 0.07 nH (1.36 ohm), the rail takes 1.36/66.2 = 0.0206 of the source voltage and the output divider passes 50/66.2 of it, so S21 = 2 x 0.0206 x 0.755 = 0.031, or -30.1 dB.

The end resonator's differential capacitance is Ct1 + (C01' + C12 + Cbal1)/4 = 1.9572 + 0.6862 = 2.6434 pF, which resonates with 4 nH at 1547.8 MHz. The middle one has 2.1597 + 0.4845 = 2.6442 pF and resonates at 1547.5 MHz. The measured centre of the ladder is 1550.0 MHz, so the quarter rule of the architecture holds here within 0.15 %.

The decoupling resonates with the rail at 1/(2 pi sqrt(Lrail x 3 Cdec)). For 20 pF and 0.5 nH that is 919 MHz, and the run finds the lower spur at 873 MHz. For 50 pF and 0.2 nH it is also 919 MHz, and the run finds 888 MHz. The measured spurs sit a little lower because the resonator nodes add their own capacitance to the rail.

## Comparison with the review

The review's -30 dB at 0.07 nH does not hold in this model. S21 at 2f0 is -25.7 dB, 4.3 dB worse, so rej_2f0 is 22.8 dB and misses the row by 7.2 dB instead of just using it up. At 0.5 nH S21 at 2f0 is -0.4 dB against the review's roughly -12 dB, about 12 dB worse.

Two effects that the estimate leaves out explain the gap. First, the balancing capacitor on Y carries current too. At 2f0 Y1 swings opposite to X1, and the current of Cbal1 returns through the tap, so the rail carries 1.41 times the source current (3.0 dB). At the output end the same mechanism lifts X3 to 1.21 times the rail voltage (1.6 dB). Together that is 4.6 dB, and with the balancing capacitors removed the leak is -31.4 dB, within 1.3 dB of the hand value.

Second, the rail inductance resonates with the capacitance that the resonator nodes present to ground through the taps, mostly the balancing capacitors (3.7 pF in all) and the port paths. Without decoupling the stopband peaks at 3272 MHz for 0.5 nH and at 2237 MHz for 1 nH, with S21 near 0 dB and so above the passband peak. With the rail inductance these frequencies correspond to 4.7 pF and 5.1 pF. Near this resonance the leak is no longer proportional to the rail reactance, and the review's linear scaling from 0.07 to 0.5 nH underestimates it.

## What follows for the filter

The spirals are up to 460 um apart, so the rail to an outer tap is about half a millimetre long, and the supply lead adds to it. We judge 0.2 to 0.5 nH likely on chip and 1 nH or more if the rail reaches AC ground only through the supply bond wire. The decoupling must therefore hold up to 1 nH.

A decoupling of 100 pF at each tap, with a connection of 20 pH and 0.2 ohm, holds rej_2f0 at 48.3 to 48.5 dB for every rail from 0.07 to 1 nH, a margin of more than 18 dB, and keeps f0 within 0.4 MHz and fbw within 0.05 points of the grounded-rail ladder. A decoupling of 50 pF also holds the row (38.3 to 39.6 dB), but its resonance with the rail lands in the lower stopband (19.9 dB below the peak at 888 MHz with 0.2 nH) or in the passband (with 0.07 nH, where rej_wide falls from 25.7 to 19.6 dB). Values of 5 and 20 pF must not be used, because they miss rej_2f0 at every nonzero rail and their resonance with the rail can reach the passband. At 0.5 nH and 5 pF, for example, the 3-dB bandwidth grows to 13.2 %.

Note that 100 pF of MIM at the kit's 1.5 fF/um^2 takes about 67,000 um^2 for each tap, or 0.2 mm^2 for three. That is about 40 % of the 1.2 mm by 0.4 mm block, so the filter step must budget the area or find a denser capacitor with the same series inductance. The sizing code's check of the common-mode resonance must also include the rail and supply inductance and the decoupling. Without decoupling the resonance falls to 3272 MHz at 0.5 nH, far below the 3.5 f0 that the check requires.

## Limits of this study

- The elements are ideal. The spiral has no distributed loss or substrate path, the pair is one positive resistor, and the pair's own drain current through the rail is not modelled.
- The three taps join one node. Local and central decoupling are therefore the same here (three branches in parallel on `vdd_rail`), and the rail segments between the taps, which would isolate the taps from each other, are not modelled.
- The 20 pH and 0.2 ohm of each decoupling branch matter. A 100 pF capacitor self-resonates with 20 pH at 3.56 GHz, so part of its reactance cancels at 2f0. A connection with more inductance leaves more leak and must be rechecked.
- The coupling k = 0.8 is a choice. Side runs with the `kspiral` line edited to 0.6, 0.7 and 0.9 moved rej_2f0 by -2.0 to +0.8 dB at 0.07 nH without decoupling, and by at most 1.7 dB with 50 or 100 pF at 0.07, 0.5 and 1 nH. These runs are not in the table.
