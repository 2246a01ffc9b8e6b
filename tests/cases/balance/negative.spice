* A negative capacitor on d2
.subckt negative d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
Cw2 d2 s 14e-15
Cw3 d2 vss -4e-15
.ends negative
