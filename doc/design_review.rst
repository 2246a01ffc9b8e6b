=============
Design review
=============

This is tauvane's review table for the filter plan. It has one row for each of
the 11 findings in the shared design review, giving the failing case, its
severity, the fix now in the plan (or the reason there is none) and the test or
run that must cover it, with the step of the order of work in the architecture
that builds that test. Step 1 (the package, the Makefile, CI and the
cross-coupled pair through DRC, LVS and extraction in ``signoff``, with the
shorted-drains and spacing faults) covers none of the findings, so each row
names a later step, and those steps fill in the coverage column as their tests
land.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 3 13 32 6 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by (step)
   * - 1
     - The kick search breaks the CI time budget
     - One 100 ns transient of a 171-transistor deck took 15.8 s on one
       thread (23 s when it oscillated). Six kicks per response run cost
       95 to 140 s, so the 49 response runs alone need about 40 to 57 min on
       two cores. Fault reruns and stretch benches come on top of that. A kick
       near the onset needs about 500 ns.
     - high
     - Binding rows are decided by two 60 ns kicks (the calibrated code and
       the one above). The onset is predicted and confirmed only at the nine
       corner points, in a separate onset bench. Mirror and bank branches are
       netlisted as one device with ng = n, which keeps the filter near 60
       transistors. Two-tone uses 20 MHz spacing and a 50 ns window. The
       budget counts fault reruns and stretch benches.
     - Step 5: timing tests of the response and onset benches, and a whole
       CI run on a 2-core machine before the filter layout (step 6). Step 6:
       the 40 s response run on the extracted filter.
   * - 2
     - Supply current exceeds 6 mA at ss and 80 C
     - A pair sized at tt (about 25 um, 6 mS at 0.6 mA) must give 7.6 to
       8.4 mS at ss and 80 C, where the spiral loss is 21 % higher and gm/ID
       is lowest. That takes 1.0 to 1.2 mA per device, about 6 to 7 mA for
       the three pairs before the reference is counted.
     - high
     - The pair is sized at ss and 80 C, counting gds, bank-switch and
       substrate loss, for a gm/ID of about 14 (roughly 75 to 100 um at
       L = 0.13 um). One reference serves all three mirrors.
     - Step 4, built: ``tauvane::size`` sizes the pair's current at each
       point for the gm that cancels the spiral, bank and drain loss at X,
       with the pair at its 80 um and its source at the supply less its
       vgs. At ss and 80 C the -3 dB code needs 0.749 mA a device at a
       gm/ID of 11.8. The sizing now takes the supply current at all nine
       points at the Q code that gives a 0 dB peak, and the largest is
       5.640 mA at ff and 80 C (``make sizing``, ``doc/sizing_table.md``).
       ``size-idd`` in ``tests/size.test`` holds it at 5.4 mA and is a
       listed miss, with the levers in ``doc/sizing.md``. Step 6: spec
       row idd.
   * - 3
     - The own extraction of lres holds none of Magic's spiral capacitance
     - ``signoff`` requires the own extraction to hold at least half of
       Magic's capacitance. Magic finds at least 0.1 pF of TopMetal2 to
       substrate in the spiral (the area term is about 0.06 pF; edges add the
       rest). With the oxide capacitance inside the model subcircuit, the own
       netlist holds none, so the pex check of lres fails on every run.
     - high
     - The own netlist keeps Magic's capacitance of the spiral metal as
       explicit capacitors on the spiral terminals, and the pi subcircuit
       drops its own oxide capacitance, so nothing is counted twice.
     - Step 3, built: the pex check of lres, lres_two and lres_six in
       ``signoff`` on the own netlist of ``extraction/spiral.py``, which
       keeps Magic's 62.86 fF of lres as capacitors from la, lc and lb to
       the substrate terminal. ``tests/spiral_extraction.test`` compares
       the closed-form oxide capacitance, 55.07 fF, with Magic's (ratio
       1.14, within the factor of 1.5). ``doc/spiral.md`` gives the
       figures.
   * - 4
     - Stray magnetic coupling moves the bandwidth out of 4 to 8 %
     - Three 256 um spirals in a 0.9 mm row sit at a 322 um pitch. A Neumann
       sum gives 1.73 % coupling between neighbours (0.22 % between the outer
       two). Added to the ideal ladder, this moves the 3-dB bandwidth to
       9.4 % or 3.7 %, depending on its sign. No extraction models it, so
       sign-off would pass a filter that fails on silicon.
     - high
     - A spiral pitch of at least 460 um (about 0.5 % coupling), so a block
       of about 1.2 mm by 0.4 mm. The computed couplings go into the own
       extracted netlist as K elements where ngspice can carry them, and
       C12 is sized with them.
     - Step 3, built: ``checks/greenhouse.py`` and
       ``tests/inductance.test``. Two 256 um spirals drawn by
       ``tauvane::spiral`` couple by 1.97 % at a 322 um pitch and 0.55 % at
       460 um, within a third of the review's figures (its 1.73 % at
       322 um is 12 % below ours). lres couples by 0.80 % and 0.25 %.
       Step 5: a study bench with the couplings at both signs, and the K
       elements. Step 6: spec row fbw.
   * - 5
     - The Q search on AC S21 can settle on an oscillating code
     - AC analysis cannot see instability. In a nodal model, peak S21 rises
       to +37 dB at the onset (1.23 times the calibrated gm) and falls back
       to -2.1 dB at 1.8 times, where it reads like a calibrated filter. At
       ff and -40 C the needed code is near 0, but a first probe at code 16
       carries about 1.75 times the gm, so a binary search on S21 climbs and
       ends on an oscillating code, although code 0 meets every row. The
       first f search has the same hazard.
     - high
     - The f search starts at a stable Q code. The highest admissible Q code
       (no negative group delay at the AC peak) is found first, S21 is
       searched only below it, and the final code must pass the kick.
     - Step 5: calibration tests with the first probe above the onset, and
       with an onset just above the target code.
   * - 6
     - The single-ended resonator impedance was stated with a factor of two
     - Driven at X with Y free, Z_X = Zd/4 + Zc/2, which gives
       43.2 - j10.5 ohm at 1.6 GHz; the plan's wording gave twice that. With
       the wrong form b_X halves, C12 halves, C01 falls by about the square
       root of two and the bandwidth drops to 2.5 to 2.9 %. Subtracting the
       coupling capacitors one for one instead of at a quarter puts the
       passband about 10 % high.
     - medium
     - The plan and the sizing code use Z_X = Zd/4 + Zc/2,
       b_X = 4 w0 C_tank, and a tank correction of (C01' + C12 + C_bal)/4.
     - Step 4, built: the sizing finds the resonance at X and b_X from the
       two-node admittance of each resonator, never from b_X = 4 w0 C, and
       ``size-ideal-quarter`` holds its ideal resonator to Zd/4 + Zc/2.
       ``size-resonator-agrees`` runs one resonator in ngspice
       (``benches/resonator.tcl``) with xcp, ftrim, lres's own extraction
       and the kit's MIM: at tt and 27 C the resonance is 0.31 % and b_X
       0.57 % from the sizing's, and twice b_X fails. ``make ladder-peer``
       holds the inverters and the quarter correction to a lossless LC
       ladder within 0.07 % in f0 and 1.0 % in bandwidth, and C12 doubled
       fails it.
   * - 7
     - The growth test misreads saturation, and Gear integration hides a step
     - An over-driven deck kicked with 0.1 pC swung 0.387 V peak-to-peak at
       20 to 30 ns and 0.337 V at 90 to 100 ns, so "late larger than early"
       called an oscillation decaying. Gear-2 at a 20 ps step damps a
       1.55 GHz oscillation by about 1.6e7 per second, close to one Q code
       step at tt (1.7e7 per second), which moves the onset by one to one
       and a half steps.
     - medium
     - Three outcomes: decays (late envelope below 1 % of the early one),
       grows (at or above the early one), undecided otherwise, which fails
       after one rerun with longer windows. Kicks use trapezoidal
       integration with a 5 ps maximum step.
     - Step 5: envelope tests on an ideal LC tank with a known negative
       conductance one step each side of its loss, on an oscillating deck,
       and on a garbled log.
   * - 8
     - The Q-code range is nearly used up by corners and temperature
     - Over the nine corner points the needed tail current spans 3.5 to 3.8
       to 1, because a plain rppd reference gives 239 uA at ff and -40 C but
       167 uA at ss and 80 C, the opposite of what the pair needs. The base
       can then be at most about 11 units, which leaves about 2 % of range at
       ss and 80 C and none for mismatch.
     - medium
     - The sizing code chooses the reference (plain, or constant-gm with a
       start-up path) and the base so that at least three codes of range
       remain at both ends after 3-sigma mismatch.
     - Step 2, built: the mirror bench ``benches/mirror.sch`` runs on the
       extracted qdac, fed through the plain rppd reference, at tt, ss and
       ff, each at -40, 27 and 80 C. The row mirror_step holds every code
       step above zero. In that run Iref spans 170.2 to 233.3 uA (1.37 to 1)
       and rises with temperature, so the review's temperature direction is
       not reproduced; ``doc/mirror.md`` gives the figures. Step 4, built:
       the sizing compares both references over the nine points. The plain
       rppd needs its tail to span 2.36 to 1, the constant-gm loop 1.63 to
       1, so it takes the loop, with a 6.32 um unit and a base of 23, which
       leaves 3.3 codes at the bottom and 3.7 at the top after 3 sigma of
       the mirror's and the loop's mismatch (``size-q-range-*``). The
       sizing's plain reference agrees with the mirror bench at ss and
       80 C within 0.01 % (``size-reference-bench``). qdac is drawn to the
       sizing, and ``benches/qrange.tcl`` runs xcp with qdac and the loop
       reference of ``benches/reference.spice`` across the tank. It leaves
       4.07 codes below the onset at ff and -40 C and 5.27 above it at ss
       and 80 C (``tests/qrange.test``, ``make qrange``).
       ``doc/qrange.md`` gives the figures. Step 6: the 40 samples of the
       mismatch rows.
   * - 9
     - Two planted faults fail elsewhere than first stated
     - cap_wcs is +10 %, so ss at 80 C needs the least bank capacitance and
       ff at -40 C the most (about 22 % more). Without the MSB, ff at -40 C
       stays about 4 % high (near 1610 MHz) and ss at 80 C is unaffected. If
       the reference diode is itself a unit, quartering the mirror unit
       scales the tail only to about 0.54, and tt still calibrates.
     - medium
     - The reference diode is a separate device, so a quarter unit quarters
       the tail. The fault table names where each fault fails: f0 at ff and
       -40 C for the MSB; s21 at tt and ss, and at 80 C everywhere, for the
       quarter unit. The design is not moved to make ss at 80 C fail.
     - Step 2, built: the reference diode MR is a device of its own, with
       its own ``-refw`` and ``-reffingers``, and the test
       mirror-netlist-unit in ``tests/mirror_cell.test`` shows that a change
       of the unit width leaves MR as it is. Step 6: the two ``[[fault]]``
       entries in ``signoff`` (mirror unit, bank MSB), each with its
       expected failing row. Step 1's layout faults (shorted drains,
       spacing) are different faults.
   * - 10
     - Rejection at 1.1f0 and the noise figure miss their stretch rows
     - With top-capacitor coupling at 5 % ripple bandwidth (6.6 % at 3 dB),
       rejection at 1.1f0 is 24.6 to 29 dB against 35 dB. The noise figure
       from tank loss and channel noise is 13.6 to 14.2 dB at 27 C and 15.1
       to 16.2 dB at 80 C.
     - low
     - None to any row: both stay printed as measured and unmet. The levers
       are a higher-Q spiral, and a narrower design bandwidth with a higher
       unloaded Q.
     - Stretch row rej_wide from the response bench on the extracted filter
       (step 6); stretch row nf from the noise bench (step 7).
   * - 11
     - An odd-turn spiral is extracted with wrong sizes, and Magic extracts
       no spiral
     - A 3-turn spiral drawn by the kit's PCell at w = 8 um, s = 2.1 um,
       d = 200 um comes out of the kit's KLayout LVS as w = 5.911 um, s = 0,
       d = 220.97 um; 2 and 4 turns come out right. Magic's ``inductor3``
       generator refuses odd turns, and on the spiral it does draw, Magic's
       extraction reports LA, LB and LC shorted and writes no device.
     - high
     - Even turns only (starting point 4 turns, 8 um, about 125 um inner
       diameter). The project's extraction takes the spiral device, with its
       substrate terminal, from the kit's KLayout extraction and everything
       else from Magic.
     - Step 3, built: ``signoff`` runs lvs of lres, lres_two and lres_six
       through the kit's KLayout deck with device sizes compared, and the
       deck reads w, s, d and nr_r exactly as drawn.
       ``tests/spiral_cell.test`` refuses 3 turns with the reason, and
       extracts 8 turns and the least diameter with their sizes.

Second review
=============

A second review read the plan again and found case 1 by reading alone. We
then ran the shortest simulation that shows it, an ideal-element model of
the planned ladder in ``studies/vdd_return/`` (``ngspice -b
filter_ideal.cir``), because the filter itself is not built yet. The case
holds, and the leak is worse than the review's estimate. The fix is planned
and not built yet, and its rule stands in ``doc/filter.md``.

.. list-table::
   :header-rows: 1
   :widths: 3 13 32 6 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by (step)
   * - 1
     - The VDD rail is an unmodelled shared return at 2f0
     - The centre taps of all three spirals sit on VDD, so VDD is the shared
       RF return of the resonators, but its inductance is neither modelled
       nor decoupled. At 2f0 = 3.1 GHz, C01 of about 1.2 pF is about
       -j43 ohm, so the source and C01 are about 66 ohm. A rail of 0.07 nH
       (about 1.4 ohm) then carries about 2 % of the source voltage
       (1.4/66), which reaches the output at about -30 dB in S21 and uses up
       the whole 30 dB of rej_2f0; 0.5 nH gives about -12 dB. The centre taps
       are up to 460 um apart, so the rail is above 0.07 nH. Extraction adds
       only capacitance, so rej_2f0 would pass in simulation and fail on
       silicon. The study measures -25.7 dB at 0.07 nH (rej_2f0 of
       22.8 dB), because the balancing capacitor's current also returns
       through the tap, and about 0 dB at 0.5 nH, where the rail resonates
       with the node capacitance near 2f0.
     - high
     - Planned: decouple each centre tap locally to the RF ground (a MIM
       from VDD to VSS beside each spiral), run the filter benches with
       estimated rail and supply-lead inductance in VDD and VSS, and size
       the decoupling so that every row holds. In the study, 100 pF at each
       tap with a 20 pH connection holds rej_2f0 at 48 dB for rails from
       0.07 to 1 nH, while 5 and 20 pF miss it and resonate with the rail
       near the passband.
     - Not built yet. Step 5: the rule in the filter's description and the
       benches with the rail and lead inductance. Step 6: the decoupling in
       the layout. Until then bpf3:spec:rej_2f0 and bpf3:spec:rej_2f0_mc
       stay pending.

Review of the pair as landed
============================

A review of the landed pair found faults that DRC and LVS cannot see. Each
row names the case that showed it and the test that now holds it. The
figures are from ``signoff extract signoff/bpf3.toml xcp`` on the first
layout and from the ``make test`` run of the repaired one.

.. list-table::
   :header-rows: 1
   :widths: 3 13 32 6 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The units put both drains on the outer strips
     - Each two-finger unit shared its source, so the extracted xcp gave
       every finger ad = 1.7p and pd = 10.68u against as = 0.95p and
       ps = 5.38u. Each drain carried 27.2 um2 and 170.88 um of diffusion,
       about 1.8 times the area and twice the perimeter of a shared drain,
       all of it on the tank nodes.
     - medium
     - The middle strip of each unit is its drain and the outer strips are
       s (S D S). Each drain of xcp now carries 15.2 um2 and 86.08 um.
     - ``extracted-shared-drain`` in ``tests/extracted.test``, which
       extracts xcp and compares the drain diffusion with the strip
       geometry. It fails on the first layout.
   * - 2
     - d1 and d2 did not see the same surroundings
     - The d1 bus lay beside the s bus and d2 did not, and the cross straps
       were 3.105 um and 5.285 um long, the longer crossing the d2 and gate
       buses. xcp gave d1 40.5 fF and d2 31.4 fF to s and vss, 25.5 % apart,
       and 26.6 fF between them.
     - high
     - The s bus lies on the row's centre line between d1 below and d2
       above, the gate bus of M1 runs above the row and that of M2 below
       it, so the two straps join neighbouring buses and are equally long.
       The row runs A B B A in its left half and B A A B in its right half,
       so that each device has one unit beside a dummy. xcp now gives
       39.87 fF on each drain and 6.88 fF between them. pair_least, a
       single A B B A block, stays 3.1 % apart and is a listed miss.
     - ``checks/balance.py``, run by ``make check-balance`` on every
       cross-coupled pair, with its tests in ``tests/balance.test``;
       ``extracted-balance-xcp``; the fault ``pair_buses_unbalanced``.
   * - 3
     - The centroid tests read the names, not the wiring
     - The two tests read the first letter of the instance names, which
       come from the same list they checked. A patch that wires the units
       A B A B under their A B B A names passed all 34 tests and LVS,
       because LVS merges parallel fingers, while the drains' centroids lay
       at 13.62 um and 15.24 um.
     - high
     - ``checks/centroid.py`` reads the GDS, gives each finger to the drain
       bus that its diffusion reaches through the metal and vias, and fails
       when the centroids differ by more than a tenth of the finger pitch.
       Its reading code, ``checks/layout.py``, is shared with the
       ring-enclosure check to come.
     - ``make check-centroid`` on every pair cell, ``tests/centroid.test``
       with synthetic pairs one grid step past the limit in both orders and
       a hand calculation of xcp's 14.43 um, and the fault
       ``pair_wired_abab``.
   * - 4
     - Integer and number options were read as Tcl reads them
     - ``-fingers 010`` drew 8 fingers (octal) while the netlist said
       ng=010, which SPICE reads as 10, and LVS passed. ``0x10`` was
       accepted. ``-w NaN``, ``Inf`` and ``1e400`` failed with a message
       that did not name ``-w``, and ``-w " 5"`` reached the kit generator
       unchanged. A cell named ``sg13_lv_nmos_6QPYAN`` failed later with
       "drew 0.000 um high".
     - medium
     - Only plain decimal integers and numbers are taken, and the
       normalised value is written into every view. A cell named after a
       kit device is refused at the top of the call.
     - The option-error table and the ``pair-views-*`` tests in
       ``tests/pair.test``.

Review of the spiral and the mirror as landed
=============================================

A review of the landed spiral, its model and the Q mirror found faults that
DRC, LVS and the Greenhouse sum could not see. Each row names the case that
showed it and what now holds it. The figures are from the runs that
``doc/spiral.md``, ``doc/mirror.md`` and ``doc/qrange.md`` name.

.. list-table::
   :header-rows: 1
   :widths: 3 13 32 6 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing followed the spiral's conductor
     - A TopVia2 array added where the LA lead passes under the third turn
       shorted LA to that turn, and passed ``make views``, LVS on every
       cell and the Greenhouse sum (3.762 nH, 4 turns, unchanged). Both
       via arrays of one crossover left out passed the Greenhouse sum
       (3.822 nH) and failed only because Magic then wrote a capacitor
       between two spiral terminals.
     - high
     - ``checks/conductor.py`` traces LA through LC to LB with the metal
       shapes as nodes and the via arrays as edges. A loop or a break
       fails, the turns are counted along the path, and Greenhouse takes
       each segment's direction from the path with ``--trace``.
     - ``make check-conductor`` on every spiral cell, ``tests/conductor.test``
       (shorted, open, untapped, mirrored, cut and text cases), and the
       faults ``spiral_turns_shorted`` and ``spiral_crossover_open``.
   * - 2
     - The halves of the spiral differed in resistance
     - With three crossovers the half to LB passed under on TopMetal1 twice
       and the half from LA once. The trace gave lres's halves 8.04 %
       apart at dc and 4.84 % at 1.55 GHz, and the model held neither the
       leads nor the underpasses, 25 % of the resistance at dc.
     - medium
     - Each half's closed-form resistance is in the model and the
       netlist, and the traced one in the own extraction. The top
       landings hold twice the vias, which leaves lres 0.82 % apart at
       1.55 GHz. lres_two, whose one underpass cannot be balanced, stays
       5.98 % apart after three drawings and is a listed miss.
     - ``tests/conductor.test`` holds the closed form within 5 % of the
       trace in every spiral cell, and ``make check-conductor`` holds the
       halves within 3 % at 1.55 GHz.
   * - 3
     - The model had no capacitance between the turns
     - The model held only Magic's capacitance to the substrate, so the
       29.2 GHz self-resonance in ``doc/spiral.md`` left out the
       neighbouring turns of opposite halves and the underpasses.
     - medium
     - C_s of the sidewalls and overlaps, weighted by their share of the
       voltage, 27.29 fF for lres. The self-resonance is now 14.40 GHz.
     - ``tests/spiral_capacitance.test`` against Magic on test structures
       with two labelled nets (the 45-degree crossing is a listed miss),
       and ``tests/inductor.test`` for the subcircuit.
   * - 4
     - One substrate node served the whole spiral
     - All of Magic's 62.9 fF went to one node behind 21.7 kohm and
       2.42 fF of vertical bulk, while the contact is the surface ring. In
       common mode lres resonated at 102.8 GHz as modelled and 73.8 GHz
       with that node grounded.
     - low
     - Each terminal has its own branch to the ring, taken at the marker's
       edge, from a conformal map of the bulk: 2.465 kohm and 21.37 fF at
       la and lb, 1.232 kohm and 42.75 fF at lc.
     - ``tests/spiral_extraction.test`` compares the common-mode
       capacitance at 1.55 GHz, 51.085 fF, with the sum written in the
       test, and fails a branch missing or doubled.
   * - 5
     - The Q range could not cancel the tank
     - With qdac at base 8 and a 4 um unit, xcp at code 31, ss and 80 C
       gave -3.60 mS against the spiral's 3.84 mS of loss, and at ff and
       -40 C code 0 already gave -1.66 mS against 2.80 mS.
     - high
     - qdac is drawn to the sizing, with the constant-gm loop in kit
       devices and its start-up, and a bench of xcp with qdac across the
       whole tank finds the onset code at the nine points. Three sizings
       were run against it. As landed, at a 5.02 um unit and base 26, ss
       at 80 C put the onset past code 31 (-2.34 codes above it). With
       the spiral's halves and C_s the sizing drew a 6.325 um unit and
       left 0.12 codes above it. With the pair and the loop's wide device
       read at their source voltage, 11.40 above but 0.12 below at ff and
       -40 C, because a unit finger of 6.9 um carries 15 to 18 % more
       current per um than the tables' 4 um fingers. With the units read
       at their own finger width, a 6.32 um unit and base 23 leave 4.07
       codes below and 5.27 above.
     - ``tests/qrange.test`` at ss, 80 C and ff, -40 C with margins just
       past three codes, ``tests/reference.test`` for the loop, and
       ``make qrange`` at the nine points.
   * - 6
     - The mirror's unit fingers saw different surroundings
     - Each branch was an Activ island of its own and dummies stood only
       at the row's ends, so a one-finger branch and the fingers of the
       sixteen-finger branch lay at different distances from their
       diffusion's edges.
     - medium
     - The mirror row is one diffusion for each finger width, with a dummy
       gate tied to vss between branches, so every unit finger has a gate
       at the pitch on each side. qdac grew from 758.4 to 773.1 um2 at its
       earlier sizes. A reference of another width than the unit, as in
       qdac now, keeps a diffusion of its own.
     - ``make check-surroundings`` with ``tests/surroundings.test``, the
       placement tests in ``tests/mirror_cell.test`` and the fault
       ``mirror_branches_apart``.
   * - 7
     - Listed misses were not in the pending list
     - The misses of pair_least's balance, lres_least's inductance and the
       two-turn Greenhouse case stood in the Makefile and
       ``tests/misses`` only.
     - low
     - Each listed miss is a row ``brief:miss:NAME`` in
       ``signoff/pending`` with its figure.
     - ``signoff lock``, which holds the pending list to the locked one.
   * - 8
     - The review had no table of its own
     - The findings above stood only in the issue that raised them.
     - low
     - This table.
     - This file.

Review of the filter schematic as landed
========================================

A review of the landed filter schematic, its response bench and its
calibration found the faults below, and a sweep of the Q code at tt and
80 C confirmed the first. The numbers are those of the shared design
review's findings 15 to 19, and the figures are from the runs that
``doc/filter.md`` and ``doc/sizing.md`` name.

.. list-table::
   :header-rows: 1
   :widths: 3 13 32 6 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The calibration kept a Q code found at an earlier f code
     - At tt and 80 C the Q code was searched at f code 6 and the last f
       search moved to f code 8, so code 18 was kept with S21 at
       -2.78 dB, where codes 19 and 20 also stay under 0 dB.
     - high
     - A last Q search at the kept f code steps up while codes pass, or
       down until one does, and every analysis is kept in a record so
       that the whole search stays within 20 analyses with the bench's
       own. With 0.07 nH of lead the point now keeps code 20 at
       -0.73 dB.
     - ``tests/calibration.test`` with a loss that rises and one that falls
       with the f code, which the earlier script gets wrong, and the
       peaks at the kept code and the code above at the nine points in
       ``doc/filter.md``.
   * - 16
     - The supply-current bound was checked at one corner and at a code the
       calibration does not use
     - The sizing bounded ss and 80 C at its -3 dB code, while the largest
       current is at ff and 80 C, 5.624 mA in the schematic run.
     - medium
     - The sizing takes the current at all nine points at the highest Q
       code whose three-resonator peak is at most 0 dB, and bounds the
       largest. It is 5.640 mA at ff and 80 C, 2.2 % under the response
       bench's 5.765 mA there. The 5.4 mA aim is a listed miss, because
       only a wider pair or a smaller reference diode holds it, and both
       redraw a cell.
     - ``size-idd`` in ``tests/size.test``, a listed miss, the bound's
       tests just past 5.4 mA, and ``make supply-levers``.
   * - 17
     - The f0 bank ended on its last code at ff and -40 C with no sign
     - With 0.07 nH of lead the calibration keeps f code 15 there with f0
       still 1.8 MHz above the target.
     - medium
     - The calibration prints ``cal_f_end`` and the response bench
       ``f_end``, 1 or -1 when the f code ended on code 15 or 0 with the
       centre beyond it. The bank is re-centred on the extracted filter.
     - ``tests/calibration.test`` with centres beyond code 15 and code 0
       and just inside each, and the codes at the nine points in
       ``doc/filter.md``.
   * - 18
     - The response bench's vss lead was not in the signal return
     - The ports and the block's vss sat on one node, so no ground lead
       lay between the block and its ports.
     - high
     - Lvss lies between the block's vss and the ports' ground. The sweep
       from 0.02 to 2 nH shows rej_2f0 falling from 55.3 to 5.2 dB at the
       worst point, under 30 dB above about 0.15 nH, and the bench holds
       the worst value, 2 nH, at which the calibration also fails at ss
       and 80 C. Both stand open in ``signoff/pending``. Meeting the row
       needs the ports' ground on chip, which is not built yet.
     - The response bench in a whole ``signoff run``, and the lead sweep
       in ``doc/filter.md``.
   * - 19
     - The second simulation's f0 comparison could not fail
     - The schematic was calibrated before the comparison, so its f0 lay
       within half a bank step of 1550 MHz whatever its capacitance, and
       the bandwidth limit of 15 % might pass C12 13 % high.
     - medium
     - The schematic is compared at the sizing's own codes, f code 7 and
       Q code 13, without calibration, with limits of 1 % on f0 and 2.5 %
       on the bandwidth. Its resonators lie 0.43 % from the sizing's, so
       no capacitance of 1 % is missing. Both filters' passbands sit about
       1 % above their resonances, because the loss falls across the
       passband, which is why the calibrated f codes are one above the
       sizing's.
     - ``tests/second_response.test``: C12 10 % high fails (+4.08 %), the
       filter as built passes, and the fixed MIMs 3 % high, which fail on
       the bandwidth and not on f0, are the listed miss
       ``second-response-filter-fixed-high``. The fault
       ``filter_c12_doubled``.
