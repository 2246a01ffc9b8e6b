* d1 2.010 % above d2
.subckt d1_past d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 6.203e-15
Cw2 d1 vss 4e-15
Cw3 d2 s 7e-15
Cw4 d2 vss 3e-15
.ends d1_past
