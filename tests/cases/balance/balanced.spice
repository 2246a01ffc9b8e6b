* Equal wiring on d1 and d2
.subckt balanced d1 d2 s vss
X0 d1 d2 s vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 s d1 d2 vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
Cw0 d1 d2 5e-15
Cw1 d1 s 6e-15
Cw2 d1 vss 4e-15
Cw3 d2 s 7e-15
Cw4 vss d2 3e-15
Cw5 s vss 2e-15
.ends balanced
