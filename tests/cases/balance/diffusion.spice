* Diffusion on d1 and d2 as drain, as source and on both sides
.subckt diffusion d1 d2 s vss
X0 d1 d2 s vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 s d2 d1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.2p ps=8.4u w=5u l=0.13u pre_layout=0
X2 d2 d1 s vss sg13_lv_nmos
+ ad=2p pd=12u as=0.5p ps=3u
+ w=5u l=0.13u pre_layout=0
X3 s d1 d2 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.25p ps=1.5u w=5u l=0.13u pre_layout=0
X4 d1 d2 d1 vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=56.4702p ps=0.26974m w=5u l=0.13u pre_layout=0
Cw0 d1 d2 5e-15
Cw1 d1 s 10e-15
Cw2 d2 s 10e-15
.ends diffusion
