* Two cells, which the check does not flatten
.subckt half d1 s vss
Cw0 d1 s 10e-15
.ends half
.subckt two_cells d1 d2 s vss
Cw0 d2 s 10e-15
.ends two_cells
