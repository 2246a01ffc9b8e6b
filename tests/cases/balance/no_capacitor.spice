* d2 has only the capacitor to d1
.subckt no_capacitor d1 d2 s vss
X0 d1 d2 s vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 d2 d1 s vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
.ends no_capacitor
