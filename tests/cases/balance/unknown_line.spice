* A resistor, which splits a net and is not read
.subckt unknown_line d1 d2 s vss
X0 d1 d2 s vss sg13_lv_nmos
+ ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
R0 d2 d2.n1 12.5
Cw2 d2.n1 s 10e-15
.ends unknown_line
