* Capacitors of 0 F on d1 and d2
.subckt zero d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 0
Cw2 d2 s 0f
.ends zero
