* A capacitor with both ends on d1
.subckt self d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
Cw2 d1 d1 1e-15
Cw3 d2 s 10e-15
.ends self
