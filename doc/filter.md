# The filter

`tauvane::bpf3` will build the trimmed, Q-enhanced third-order bandpass
filter `filt` at 1.55 GHz. Three resonators are coupled in a row by the
capacitive inverters C01, C12, C12 and C01, and the signal is single-ended on
the X node of each resonator. Each resonator has a centre-tapped spiral
between X and Y, a fixed MIM across X and Y, the 4-bit f0 bank, the
cross-coupled pair `xcp` and a tail current from the Q mirror. The spiral's
centre tap sits on VDD, which also feeds the pair's drains.

The filter is not built yet. Its specification is
`signoff/bpf3.limits.toml`, and every row of it stands in `signoff/pending`
until the filter and its benches exist. This page holds the rules that the
filter must keep, as they are found.

## The shared supply return

Because the signal is single-ended, most of the current that enters X
returns through the centre tap to VDD, which the three resonators share.
Any inductance of that rail puts a voltage on all three taps at once, and
X3 passes it to the output. The ideal-element study in `studies/vdd_return/`
shows the leak at 2f0 with the planned ladder. With 0.07 nH of rail and no
decoupling, S21 at 2f0 is -25.7 dB and rej_2f0 is 22.8 dB, which misses the
30 dB row. With 0.5 nH the rail resonates with the node capacitance near
2f0 and the rejection is gone.

The filter must therefore keep these rules.

1. Each centre tap has its own decoupling capacitor to vss, placed beside
   its spiral. The study holds rej_2f0 at 48 dB for rails from 0.07 to 1 nH
   with 100 pF at each tap and a connection of 20 pH and 0.2 ohm. Values of
   5 and 20 pF must not be used, because they resonate with the rail near
   the passband. The final value is sized with the kit's devices.
2. The filter benches carry an estimated rail and supply-lead inductance in
   both VDD and VSS, from 0.07 nH up to 1 nH, because extraction adds only
   capacitance and would pass a rail that fails on silicon.
3. The sizing code's check of the common-mode resonance, which must stay
   above 3.5 f0, includes the rail and lead inductance and the decoupling.
   Without decoupling, 0.5 nH of rail pulls that resonance to 3.27 GHz.

Note that 100 pF of MIM at about 1.5 fF/um2 takes about 0.07 mm2 for each
tap, so the decoupling needs a place in the block's 1.2 mm by 0.4 mm budget.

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
