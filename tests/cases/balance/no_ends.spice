* Cut off before .ends
.subckt no_ends d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
Cw2 d2 s 10e-15
