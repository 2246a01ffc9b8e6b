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
