# Levers on the supply current

The sizing bounds the filter's supply current at the nine points, each at
the Q code that gives a 0 dB peak, by 5.4 mA. This study sizes the filter
again with one value changed at a time: the reference's current, with and
without a diode of fewer fingers, and the pair's fingers. For each case it
prints the largest current and its parts, qdac's unit and base, the codes
to spare after three sigma, the S21 at the 0 dB codes and the other checks
that the change may move. A case that stops the sizing prints the reason.

```sh
make supply-levers
```

It takes about 30 s a case on one core. `doc/sizing.md` gives the figures
and what each lever would cost, and `tests/supply_levers.test` holds the
way a case changes the sizing's values and puts them back.
