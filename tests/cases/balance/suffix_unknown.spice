* A value in farads with a unit written after the suffix
.subckt suffix_unknown d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 10fF
Cw2 d2 s 10f
.ends suffix_unknown
