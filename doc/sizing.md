# The sizing

`tauvane::size` turns the filter's centre frequency and bandwidth into the
values of its parts. The filter call will run it, and it can be run alone.

```tcl
package require tauvane
tauvane::size bpf3 -f0 1.55e9 -bw 0.05
```

It prints its tables in Markdown and returns them as a dict. `make sizing`
writes the tables for the filter's 1.55 GHz and 5 % into
`doc/sizing_table.md`, which is generated and must not be edited. The run
takes about 30 s on one core.

## Options

| Option | Default | Meaning |
|---|---|---|
| `-f0` | `1.55e9` | centre frequency in Hz |
| `-bw` | `0.05` | fractional ripple bandwidth of the prototype, from 0.005 to 0.2 |

Numbers are plain decimals and may carry an exponent, as in `1.55e9`, so
`0x10`, `-1.55e9` and `Inf` are refused. A design that no value of a part
can reach, such as `-f0 10e9`, stops with an error that names both options
and the part that cannot be tuned.

## How it sizes

The prototype is a third-order Chebyshev low-pass with 0.1 dB ripple, whose
g values come from the usual closed forms. Cohn's sum gives the unloaded Q
that keeps the midband loss at 3 dB, 93 at 5 %. A 0.1 dB prototype at 5 %
ripple bandwidth has a 3-dB bandwidth of about 6.9 %.

Each resonator is described by its admittances at one frequency: a branch
across X and Y and a node admittance from each of X and Y to ground, with
the loads on X and Y apart. Driving X alone then gives the admittance at X
from the two-node matrix, which for equal loads is the inverse of
Zd/4 + Zc/2. The sizing never uses b_X = 4 w0 C as a formula. It finds the
resonance at X by bisection and takes b_X = (w/2) dB/dw there.

| Part | Admittances |
|---|---|
| spiral lres | 1/Zd of the pi model across X and Y, its common-mode half (half R_dc and L_cm) from each node to the tap, and a quarter of the closed-form oxide capacitance on each node |
| pair xcp | -gm/2 + gds/2 and 2 cgd across X and Y; the rest of cgg and cdd on each node, as with the tail at rest |
| f0 bank | each bit's half circuit, a unit MIM in series with the node's junctions and pull-down, and twice the switch in the differential mode |
| fixed MIM | across X and Y |
| loads | C01' and C12 on X of an end resonator, C12 twice on X of the middle one, and a balancing capacitor of the same value on Y |

The transistors come from the gm/ID tables of `doc/tables.md`, at the pair's
80 um and the mirror's L = 0.5 um. The MIMs scale by 1.1 at ss (cap_wcs)
and 0.9 at ff (cap_bcs).

### Sources above the bulk

Two devices sit with their source above vss, and the sizing reads them
from the tables' curves with the bulk below the source.

The pair's gates and drains all sit at the supply through the spiral's
centre tap, so each device is biased as a diode, vds = vgs, and its
source, the tail node, sits at vsb = 1.2 V - vgs. The sizing therefore
reads the pair from the diode curves at that vsb, and not at vds 0.6 V.
Its current at a point and the source's height are found together in four
passes. The first pass takes vsb = 0.6 V and finds the current by
bisection. Each later pass sets vsb to 1.2 V less the vgs of the last
current and finds the current again. The last pass must move vsb by less
than 1 mV, or the sizing stops with an error. The current that meets 3 dB
and the one that cancels the loss each have their own source, which lies
0.58 to 0.70 V above vss over the points.

The tail mirror's branches drive that node through their switches, so
the units' drains sit a little below 0.58 to 0.70 V. The tables hold the
units' length at vds 0.05 and 0.6 V only, so the branches are still read
at vds 0.6 V.

### The mirror's units at their own finger width

qdac's diode has six fingers of 4 um, as does the tables' device at
L = 0.5 um, and the loop's wide device has 4 um fingers too. Each unit of
the branches, however, is one finger of the unit width, and in the kit's
models a wider finger carries more current per um at the same gate
voltage. The sizing therefore reads the diode's gate voltage at its own
4 um fingers and the branches' current per um at the unit's finger width,
from the tables' curves at fingers of 4, 6 and 8 um (`doc/tables.md`).

The unit depends on the current per um, which depends on the unit, so
the unit is found in eight passes. The first pass reads the branches at
4 um, as the sizing did before, and gives 6.903 um. Each later pass reads
them at the last pass's unit. A wider finger carries more current per um
and so asks for a narrower unit, at about a fifth of the change, and the
passes run 6.903, 6.207, 6.335, 6.311 and 6.316 um and then stay within
1 nm. The last pass must move the unit by less than 1 nm, or the sizing
stops with an error. The unit is then rounded up to the 5 nm grid, and
the branches are read once more at that drawn width for the base, the
codes and the margins. At 6.32 um the units carry 9.4 to 19.9 % more
current per um than at 4 um over the points, most at ss and -40 C and
least at ff and 80 C.

The constant-gm loop's wide device has the rppd in its source, which sits
I R above vss. The loop's balance reads the wide device at vsb = I R for
each current that the search tries, and the search stops at the current
that lifts the source to the table's top of 0.2 V. The rppd's length is
sized at tt and 27 C, where I R equals the difference of the gate
voltages, in four passes from vsb = 0. Over the points I R is 59 to 102 mV.

The sizing then goes through these steps.

1. The inverters C01 and C12 follow Matthaei, Young and Jones (pp. 427-440)
   from the slopes b_X of the resonators as built at tt and 27 C, in two
   passes from the ideal resonators' slopes.
2. The pair's current at each of the nine points is the one that cancels
   the loss at X, with its source above the bulk as above. It sets the
   pair's capacitance for the next step.
3. The bank's unit MIM is the largest whose steps of f0 stay under 1 % at
   every point and both positions. The fixed MIM of each position puts tt at
   27 C on a nominal code, which moves until the codes of the nine points
   sit in the middle of the range. The bank must then keep at least one
   code to spare at both ends.
4. At each point, with the bank at its nearest code, the pair's current
   that meets 3 dB of loss and the current that cancels the loss follow by
   bisection over the table.
5. Both references are sized for the mirror's diode: a plain rppd from the
   supply, and a constant-gm loop with a device four times wider and the
   rppd in its source. The one whose tail current spans less over the
   points is taken. The unit width then spans the cancelling tails of all
   points with three codes and three sigma of mismatch to spare at both
   ends, with the branches read at the unit's own finger width as above,
   and the base follows.
6. The decoupling of each centre tap is a MOS capacitor under an array of
   MIMs, sized so that its least capacitance over the points is 100 pF, as
   described below.
7. The supply current at each of the nine points is three tails at the
   point's 0 dB code, the reference's branches and the gate current of the
   three taps' MOS capacitors, and the largest must be at most 5.4 mA, as
   described below.
8. The common-mode resonances of X and Y together, through the spiral's
   halves, the connection and decoupling of the tap and the rail, are found
   in a scan from f0/2 to 20 f0, at the bank's codes 0 and 15 and rails of
   0.07 and 1 nH, as described below.

## The figures

The run `make sizing` gives these figures for the filter. The tables in
`doc/sizing_table.md` hold the rest.

| Figure | Value | Bound |
|---|---|---|
| C01, C12 | 1127.8 fF, 452.2 fF | |
| unit MIM of the bank | 7.85 um square, 93.7 fF | |
| largest f0 step | 0.996 % | under 1 % |
| bank codes over the nine points | 1.03 to 13.95 | within 0 to 15 with one to spare |
| pair's source at cancellation | 0.585 to 0.692 V | |
| reference | constant-gm loop, 2.89 um rppd | |
| mirror unit and base | 6.32 um, 23 units | |
| units' current per um over 4 um fingers | +9.4 to +19.9 % | |
| Q codes to spare after 3 sigma, bottom and top | 3.3, 3.7 | at least 3 |
| largest supply current, at ff and 80 C and its 0 dB code 14 | 5.640 mA | at most 5.4 mA, missed |
| tap decoupling, least over the points | 100.15 pF | at least 100 pF |
| area of one tap's decoupling | 11,204 um2 | |
| common-mode resonance, the lowest | 1.04 f0 | above 3.5 f0, missed |
| common-mode resonance of the spiral's halves | 3.79 f0 | above 3.5 f0 |

The figures are from `make sizing` on the spiral's model with each half's
own resistance and C_s, with the pair and the loop's wide device read
with their sources above the bulk, and with the mirror's units read at
their own finger width. The body effect lowers the pair's gm at a given
current and raises its gds, so it needs 7 to 9 % more current than at
vbs = 0, 0.814 mA per device against 0.753 mA at ss and 80 C. The loop's
wide device needs more gate voltage with its source lifted, so the
difference that the rppd takes is smaller and the rppd shrank from 3.27
to 2.89 um for the same 100 uA at tt and 27 C. The bank's codes leave
1.03 codes to spare, just over the one code the sizing asks for.

Reading the units at their own finger width moved only the mirror. The
unit shrank from 6.905 to 6.32 um and the base from 24 to 23 units, so
the base branch is 145.4 um wide against 165.7 um before. The codes to
spare still add up to about 7, and the base's rounding now leaves 3.3 at
the bottom and 3.7 at the top, against 3.7 and 3.3 before. At ss and
80 C the -3 dB code is 21 as before, and the supply current rose from
4.722 to 4.743 mA, because the tail at that code is now 44 units of
34.35 uA against 45 units of 33.43 uA. One reference for the three
mirrors, with a branch for each diode and one more for the loop, then
raised it to 4.952 mA, and the taps' gate current of 3.8 uA to 4.956 mA.

The plain rppd reference would need its tail to span 2.36 to 1 over the
points, against 1.63 to 1 for the loop, because its current rises with
temperature more slowly than the spiral's loss.

## The tap decoupling

Each centre tap returns to vss through its own decoupling, placed beside
its spiral. It is an `sg13_lv_nmos` used as a MOS capacitor, with its gate
on the tap and its drain, source and bulk on vss, under an array of square
`cap_cmim` whose top plates are on the tap. The MOS capacitor has fingers
of 10 um at L = 1 um and is netlisted as one device with ng = N and
w = N times 10 um. The MIMs are repeated instances of one size, never
`m=`. The study of the shared VDD return asks for about 100 pF at each tap,
so the sizing takes the least capacitance over the nine points at f0 and
makes it at least 100 pF.

The devices' figures come from `tables/decoupling_mos.tsv` and
`tables/decoupling_mim.tsv`, which `tables/decoupling.tcl` writes from
ngspice runs of the kit's models (`make decoupling-table`, about 3 s). The
first holds a device of 100 fingers with its gate at 1.2 V, the second
squares of 10 and 30 um, from which the sizing solves the area and edge
capacitance. Both are series R and C from an AC run at 1.55 GHz.

| Part | Figure at tt and 27 C | Source |
|---|---|---|
| MOS capacitor, one finger | 125.7 fF, 1.32 ohm, 4.8 nA of gate current | the table |
| its channel, a twelfth of 1 / gch | 24.5 ohm | the table's gch at vds = 0 |
| its gate, a twelfth of 7 ohm/sq over 10 squares | 5.83 ohm | GatPoly in the kit's ITF |
| cap_cmim | 1.5 fF/um2 and 40 aF/um, 0.055 ohm each | the table |

The kit's MOS model is quasi-static at its default `rfmode = 0`, so its AC
resistance is the source and drain resistance alone, 0.013 ohm for 100
fingers. The channel, fed from both ends, and the silicided gate, contacted
at both ends, each add a twelfth of their resistance end to end. The
sizing adds both, which makes the device's resistance 18 to 31 times the
model's over the points. With `rfmode = 1` the kit's model gives 40.2 ohm
for the same device, which matches its gate resistance parameter rgo of
40 ohm, so we do not use that mode.

The array is sized for least area. For each array of up to 8 by 8 MIMs,
with one side at most twice the other, a bisection on the generator's
0.01 um step finds the least side that holds 100 pF. The fingers fill the
array's footprint in rows, at the kit generator's pitch of L + 0.38 um and
height of w + 0.74 um, and the bank's ptap ring goes around the whole.
Each MIM keeps its Metal5 enclosure of 0.6 um, and neighbours keep the
bank's gap of 0.6 um.

The kit limits the MIM's size in three places. Magic's `cap_cmim`
generator draws sides of 2 to 30 um and clips a larger side to 30 um with
only a message, the KLayout PCell allows at most 8 pF, and the DRC deck
allows at most 5625 um2 for one MIM. The sizing therefore takes no side
above 30 um, and none under the generator's 2 um.

| Figure | Value |
|---|---|
| MOS capacitor | w = 7040 um, l = 1 um, ng = 704, in 11 rows of 64 fingers |
| MIMs | 12 cap_cmim of 27.94 um square, 3 by 4 |
| footprint with the ring | 92.0 um by 121.8 um, 11,204 um2 |
| least capacitance at f0 | 100.15 pF, at ss and 80 C |
| greatest capacitance at f0 | 105.56 pF, at ff and -40 C |
| series resistance at f0 | 0.026 to 0.041 ohm, of which 0.0014 to 0.0016 ohm is the kit model's |
| gate current | 0.5 uA at ss and -40 C to 17.7 uA at ff and 80 C |

The MOS capacitor gives 8.1 to 8.9 fF/um2 of footprint and the MIMs above
it 1.3 fF/um2. 100 pF of MIM alone would take about 67,000 um2. The three
taps take 33,600 um2, and their gate current adds 3.8 uA to the supply
current at ss and 80 C. The tables of `doc/sizing_table.md` give every
point.

## The common-mode check

The check drives X and Y together. The spiral's halves run side by side
from both nodes to the tap, each with its own resistance, its ladder of the
skin effect at the frequency and the temperature, and its inductance less
the coupling to the other half. The tap returns to ground through the rail
and, in parallel, through the 20 pH connection and the decoupling's two
branches at the point. The nodes carry the bank's and the pair's
capacitance to ground, the loads and a quarter of the metal's capacitance.
A resonance is a zero of the susceptance going up, and the check scans
from f0/2 to 20 f0 at every point, both positions, codes 0 and 15 and rails
of 0.07 and 1 nH.

With 1 nH of rail each case has one resonance, the nodes against the
spiral's halves. With 0.07 nH each case has two, because the rail and the
tap's decoupling form a parallel tank of their own, near
1 / (2 pi sqrt((0.07 nH + 20 pH) x 100 pF)), and the nodes see it through
the halves. The kit's devices leave that tank at 0.026 to 0.041 ohm, where
the study took 0.2 ohm, and so sharp enough to give a resonance of its own.

| Resonance | Sizing | Where | Bound |
|---|---|---|---|
| the lowest | 1.04 f0, 1.618 GHz | ff and -40 C, an end resonator, code 15, 0.07 nH | above 3.5 f0, missed |
| the spiral's halves, the lowest | 3.79 f0, 5.874 GHz | ss and 80 C, an end resonator, code 15, 1 nH | above 3.5 f0 |

The check therefore misses its bound, and `tests/misses` lists it. The
missing case is the rail and its decoupling, not the spiral's halves. No
decoupling of a usable size moves the tank out of the band, because the
tank moves through the passband as the rail goes from 0.07 to 1 nH. At an
end resonator and code 15 it lies at 1.19 to 1.22 f0 with 0.05 nH, 0.90 to
0.92 f0 with 0.1 nH and 0.66 to 0.68 f0 with 0.2 nH, rails that the check
does not run. Side runs of the sizing at ss and 80 C and at ff and -40 C,
with 0.15 to 0.3 ohm added to each branch, removed the resonance at 0.07
nH but not the one at 0.2 nH, and 0.1 ohm removed neither. In the filter
the three taps share the rail, so the tank holds three decouplings and
lies lower. A side run of the study's deck (`studies/vdd_return`, not
changed) with 0.04 ohm in place of 0.2 ohm and rails of 0.03 to 1 nH kept
f0 within 1.4 MHz, the bandwidth within 0.21 points and rej_2f0 at 52.6 to
53.1 dB, against 48.0 to 48.5 dB with 0.2 ohm. The tank showed as a dip of
the lower stopband to 18.6 to 20.8 dB under the peak, at 882 to 1212 MHz
for 0.1 to 0.05 nH, against 31.9 to 34.0 dB with 0.2 ohm. No row of the
specification covers that range.

`benches/common_mode.tcl` (`make common-mode`) is the second simulation of
the check. It builds one resonator from our cells, the own extraction of
lres with `build/models/inductor3.spice`, and xcp, ftrim and qdac from
`build/spice`, with qdac's reference from an ideal source at the sizing's
current and the Q code nearest the pair's cancelling current. The fixed
MIM and the loads are the sizing's capacitances at the corner, and the tap
has the rail, the 20 pH connection, the MOS capacitor and the MIMs as the
kit's devices. One AC run of 641 points from f0/2 to 20 f0, driven with
equal currents into X and Y, takes 0.3 s. The bench pairs each resonance
with the sizing's in rising order, and passes when every pair agrees
within 5 % and the lowest lies above 3.5 f0. At the sizing's lowest case it
prints these figures and fails on the bound.

| Resonance at the lowest case | Sizing | ngspice | Apart |
|---|---|---|---|
| the rail against the decoupling | 1.618 GHz | 1.616 GHz | 0.11 % |
| the spiral's halves | 6.843 GHz | 6.820 GHz | 0.34 % |

At the lowest case of the spiral's halves, ss and 80 C, an end resonator,
code 15 and 1 nH, the bench gives 5.808 GHz, or 3.747 f0, against the
sizing's 5.874 GHz, 1.12 % apart, and passes. A side run of the bench over
all 72 cases of the check found the spiral's resonance 1.37 % under to
0.68 % over the sizing, lower in ngspice when hot and at code 15, and the
tank 0.08 to 0.37 % under it. Before the halves' ladder was taken at each
frequency, with the inductance of the ladder at f0 instead, the sizing
put the spiral's resonance 8.6 % under ngspice at the lowest case.

## The supply current

The filter draws its supply current through the three tails, the reference
and the gate current of the taps' decoupling. Calibration keeps, at each
point, the highest Q code whose peak S21 is at most 0 dB, so the sizing
bounds the current at that code and not at the code that meets 3 dB of
loss. The 0 dB code of a point is the highest Q code at which the peak S21
of the sizing's three resonators, coupled by C01 and C12 between the 50 ohm
ports with their bank at the point's f code, is at most 0 dB.

The resonators are those of the rest of the sizing, at the point's corner
and temperature. Each enters the chain as its admittance at X with only
its balancing capacitor on Y, because the chain itself holds C01 and C12,
which the other steps put on X as loads. The inverters scale with the
corner like the other MIMs. The three pairs share the Q code, so each
device carries half of a tail of base + code units, with its source found
in the same passes as above. The peak is the highest point of a scan from
0.9 to 1.1 f0 in steps of 0.1 % of f0, refined by a golden-section search
between the scan's neighbours of that point.

The search at a point starts from the code that meets 3 dB in a lone end
resonator, rounded down. It steps down while the peak is above 0 dB and
then up while the next code's peak is not, and stops at code 31. Below the
onset the peak rises with the code, so a peak that does not rise stops the
sizing, and so does a point whose code 0 already peaks above 0 dB. The
current at the code is three tails, the loop reference's four branches
(its two sides and one more output for each of the second and third
diodes) and the gate current of the three taps' MOS capacitors. As a check
of the chain, the sizing's ideal resonators without loss give a peak of
0 dB and 0.1 dB of ripple, the prototype's.

`make sizing` gives these figures. The cancelling code is the one at
which the pair cancels the loss of a lone end resonator at f0, from the
Q mirror's table.

| Point | f code | 0 dB code | cancelling code | peak S21 | supply current |
|---|---|---|---|---|---|
| tt -40 C | 8 | 8 | 10.1 | -0.72 dB | 2.860 mA |
| tt 27 C | 7 | 14 | 16.2 | -0.51 dB | 4.166 mA |
| tt 80 C | 6 | 19 | 21.3 | -0.05 dB | 5.468 mA |
| ss -40 C | 3 | 9 | 11.7 | -0.91 dB | 2.532 mA |
| ss 27 C | 2 | 16 | 18.7 | -0.53 dB | 3.781 mA |
| ss 80 C | 1 | 21 | 24.4 | -0.57 dB | 4.956 mA |
| ff -40 C | 14 | 4 | 6.0 | -1.22 dB | 2.951 mA |
| ff 27 C | 13 | 10 | 11.5 | -0.18 dB | 4.350 mA |
| ff 80 C | 12 | 14 | 16.0 | -0.46 dB | 5.640 mA |

The largest current is 5.640 mA, at ff and 80 C and code 14, and tt at
80 C draws 5.468 mA. Both are over the 5.4 mA aim, and the largest is
0.36 mA under the 6 mA of row idd. `tests/misses` lists the check
`size-idd`, and the levers below explain why the design stays as it is.

Every 0 dB code lies 1.5 to 3.4 codes under the cancelling code. The peak
lies in the upper part of the passband, at 1582.6 to 1597.1 MHz, because
the spiral's loss, as a conductance across the tank, falls with frequency
while the pair's negative conductance does not. The upper edge of the
passband is therefore cancelled first, and the peak passes 0 dB there
while the loss at f0 is not yet cancelled. In a side computation with the
sizing's procedures at ff and 80 C and code 14, which is not kept, an end
resonator's conductance at X was 0.669 mS at 1550 MHz and 0.059 mS at
1586 MHz, and the middle resonator's was the same within 0.001 mS. So it
is the tilt of the loss, and not a difference between the middle and the
ends, that puts the 0 dB code under the cancelling one.

### Against the response bench

After `make views`, `signoff sim signoff/bpf3.toml response --corner ff
--at temp=80 --schematic --out DIR`, with a scratch folder as DIR,
calibrated the schematic at ff and 80 C to f code 13 and Q code 13, with a
peak of -0.96 dB and the bench's 2 nH in each lead, and its run log gives
`idd_ma = 5.7653`. The sizing's 5.640 mA is 2.2 % under it, within 5 %.
With 0.07 nH the bench keeps the same codes and draws 5.765 mA. Before
the calibration searched the Q code again at the kept f code, the same
run kept Q code 12 and drew 5.624 mA, 0.28 % under the sizing.

The codes differ because the bench's reference gives more current. At the
sizing's f code 12, the earlier run's probes read -0.87 dB at Q code 12
and +0.78 dB at code 13, so the bench's 0 dB code at that f code is 12,
two under the sizing's 14. The loop as drawn gives 144.70 uA there against
the sizing's 138.11 uA (`doc/qrange.md`), 4.8 % more, and each of the
tail's 35 to 37 units carries that much more current, which is about 1.7
codes. The 40 mismatch samples of the earlier run calibrated to Q codes 11
to 14 and drew 5.543 to 5.707 mA.

### Levers

`make supply-levers` runs `tclsh studies/supply_current/levers.tcl`, which
sizes the filter again with one of its values changed and prints a wider
table, from which this one is taken. The least peak is the lowest peak S21 at the 0 dB codes over the
points, and its distance from -3 dB is the S21 margin. The most per code is
the largest rise of the peak from a 0 dB code to the code above it.

| Case | largest current | tails | reference | unit, base | codes to spare | least peak | most per code | f0 step | bank spare | spiral's common mode |
|---|---|---|---|---|---|---|---|---|---|---|
| as sized | 5.640 mA | 5.035 mA | 0.552 mA | 6.320 um, 23 | 3.3, 3.7 | -1.22 dB | 1.89 dB | 0.996 % | 1.03 | 3.79 f0 |
| reference of 150 uA | the sizing stops | | | | | | | | | |
| reference of 133 uA, diode of 4 fingers | 5.370 mA | 4.948 mA | 0.369 mA | 6.670 um, 20 | 3.8, 3.2 | -1.51 dB | 1.81 dB | 0.996 % | 1.03 | 3.79 f0 |
| reference of 100 uA, diode of 3 fingers | 5.362 mA | 5.031 mA | 0.278 mA | 6.915 um, 19 | 3.2, 3.8 | -1.05 dB | 2.11 dB | 0.996 % | 1.03 | 3.79 f0 |
| pair of 20 fingers, 100 um | 5.148 mA | 4.542 mA | 0.552 mA | 5.805 um, 23 | 3.7, 3.3 | -1.19 dB | 1.69 dB | 0.998 % | 1.12 | 3.77 f0 |
| pair of 24 fingers, 120 um | 4.864 mA | 4.258 mA | 0.552 mA | 5.385 um, 24 | 3.2, 3.9 | -1.09 dB | 1.77 dB | 0.999 % | 1.20 | 3.75 f0 |

In every case the largest current is at ff and 80 C and code 14.

The reference's share is its four branches, 0.552 mA at ff and 80 C in the
sizing and 0.579 mA with the loop as drawn. With qdac's diode as it is,
the sizing stops at 150 uA, because the unit's fingers would have to be
9.18 um wide, past the tables' 8 um. A diode of fewer fingers keeps its
current density and so the unit near its width. With 4 fingers at 133 uA
the largest current is 5.370 mA and with 3 fingers at 100 uA it is
5.362 mA, 30 and 38 uA under the aim, and both keep three codes to spare
at both ends. The diode's fingers are an option of the mirror generator
that the filter checks qdac against, and not a value the sizing sets, so
qdac would be drawn again beyond its unit and base. The loop's PMOS mirror
and start-up path, which the filter call sizes by hand for 100 uA a side,
would need sizing again, the rppd grows to 4.47 or 6.04 um, and at
133 uA the least peak falls to -1.51 dB, 0.29 dB of S21 margin lost. The
room under the aim is also smaller than the 2.2 % between the
sizing and the bench above.

The base and the unit set only where the codes fall about the 0 dB
crossing, because the peak depends on the tail and not on how the tail
splits into base and code. At ff and 80 C code 14 peaks at -0.46 dB and
code 15 at +1.41 dB, so the crossing lies about 0.25 codes above code 14,
and a code carries 3 x 45.36 uA = 0.136 mA of the three tails. A coarser
unit can therefore save at most one code, and the kept peak then falls by
up to 1.9 dB of S21 margin. A finer unit raises the current towards the
crossing's 5.674 mA, and it is ruled out anyway, because the unit is the
least that keeps three codes and three sigma at both ends. The code alone
cannot hold the aim either. Code 13 draws 5.504 mA, still over it, and
code 12 draws 5.368 mA at a peak of -3.46 dB, which misses row s21.

A wider pair works at a higher gm/ID for the same gm, and is the lever
with the most room. At 100 um the largest current is 5.148 mA, 0.25 mA
under the aim, and at 120 um 4.864 mA. Both keep three codes to spare,
the bank's steps under 1 % (0.998 and 0.999 %), a code of the bank to
spare and the spiral's common mode above 3.5 f0, and the least peak rises.
The cost is a redrawn xcp, whose width the sizing takes from the pair
generator's defaults and does not set, and a qdac of a narrower unit. The
figures of `doc/pair.md`, `doc/qrange.md` and `doc/filter.md` were made
with the 80 um pair and would have to be run again, and the larger pair's
capacitance on the filter's other rows, such as noise, IIP3 and the onset,
has not been simulated.

No lever holds the aim without a cell drawn again beyond what the sizing
sets, so the design is unchanged and the miss stays listed. The pair's
width is the change that would hold it with room to spare.

## Second computations

`tests/size.test` holds the sizing to the following, and `tests/reference.test`
and `tests/qrange.test` hold its loop reference and its Q range.

| Figure | Compared with | Result |
|---|---|---|
| g values | the prototype tables at 0.1 dB (orders 2 and 3) and 0.5 dB | equal to 4 digits |
| J01, C01, C12 | a calculation written in the test for b = 0.1 S at 1 GHz | equal to the printed digits |
| Z_X of an ideal resonator | Zd/4 + Zc/2 written out in the test | equal to 6 digits |
| resonance and b_X at tt and 27 C | `benches/resonator.tcl`, one resonator in ngspice with xcp, ftrim, the own extraction of lres and the kit's cap_cmim | within 3 %; twice b_X fails |
| plain reference current at ss and 80 C | the mirror bench through `signoff sim`, 1 um by 14.75 um rppd | within 2 % |
| loop reference current at the nine points | `benches/reference_check.tcl`, the loop as drawn | within 10 %; a doubled rppd fails |
| units' current per um at their finger width | `tests/tables.test`, single fingers of 5.02, 6.32 and 8 um in ngspice | within 2 %; a doubled id fails |
| qdac's current at code 1 from 200 uA at tt and 27 C | `tests/mirror.test`, the built netlist against the tables' current at the diode's and the units' finger widths | within 10 %; doubled, halved or reversed bits fail |
| Q code that cancels the loss at ss and 80 C and at ff and -40 C | `benches/qrange.tcl`, xcp with qdac and the loop across the tank | within 25 % of the tail's units; half the unit fails |
| inverters and tank correction | the ideal LC ladder peer (`make ladder-peer`) | f0, bandwidth and ripple, see `doc/filter.md` |
| tap decoupling at ss and 80 C | the sized MOS capacitor and MIMs in ngspice at f0 | capacitance within 1 % (100.146 against 100.150 pF), the kit model's resistance within 5 %; doubled or halved fails |
| decoupling tables | `tests/decoupling_table.test`, a fresh run at ss and 80 C | equal to the six digits of the table |
| common-mode resonances | `benches/common_mode.tcl` in `tests/common_mode.test`, at the lowest case and at the spiral's lowest case | within 5 %; loads a quarter high fail |
| chain of the ideal resonators without loss | the prototype | a peak of 0 dB and 0.1 dB of ripple |
| largest supply current, at ff and 80 C | the response bench through `signoff sim`, once, as above | 5.640 against 5.765 mA, -2.2 %, within 5 % |

## What is not in the sizing

The common-mode check leaves out the lead inductance of vss, and takes
the whole rail for one resonator, where the filter's three taps share it.
It runs the rail at 0.07 and 1 nH only. The pair's capacitance in the
common mode is taken with the tail at rest. The decoupling's channel and
gate resistance are computed and not simulated, its capacitance is taken
with the tap at 1.2 V, and its footprint follows from the generators'
pitches, with no layout drawn or checked.
The constant-gm loop's PMOS mirror is not sized here. The mismatch covers
the threshold and current factor of the mirror's devices and the loop's
two devices, and leaves out the rppd's own mismatch. The MIMs'
bottom-plate capacitance and the bank's pull-downs in the differential
mode beyond their conductance are left out.

The supply current's 0 dB codes are found at the sizing's f codes, which
lie one or two codes under the calibrated ones of `doc/filter.md`. The
chain leaves out the supply leads, the spirals' stray couplings and the
loop's start-up path, and the peak is that of the sizing's resonator model.

The units are read at vds 0.6 V, although they drive the pair's source
at 0.58 to 0.70 V through their switches, which drop about 0.1 V. At tt
and 27 C and code 1 the units' drains sit at 0.54 V, and qdac gives 2.4 %
less than the tables' current. The Q range bench finds the pair's tail
at the onset within 0.3 % of the sizing, the drawn loop within +0.4 to
+8.5 %, and the units 4.4 % under to 0.5 % over the sizing's tail for
each uA of Iref. The onsets lie from 1.94 codes below to 1.33 codes
above the sizing's, as `doc/qrange.md` shows.
