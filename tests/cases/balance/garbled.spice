* A value with two decimal points
.subckt garbled d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 1.2.3f
Cw2 d2 s 1.23f
.ends garbled
