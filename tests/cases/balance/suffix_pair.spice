* The same capacitor in fF and in farads
.subckt suffix_pair d1 d2 s vss
Cw0 d1 d2 5e-15
Cw1 d1 s 26.5644f
Cw2 d2 s 2.65644e-14
.ends suffix_pair
