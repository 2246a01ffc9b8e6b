* A device with a multiplier
.subckt multiplier d1 d2 s vss
X0 d1 d2 s vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u m=2
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
Cw2 d2 s 10e-15
.ends multiplier
