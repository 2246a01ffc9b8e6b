* 5 fF between d1 and d2, written in both orders
* With it d1 and d2 differ by 1.980 %, without it by 2.956 %.
.subckt coupling d1 d2 s vss
Cw0 d1 d2 3e-15
Cw1 d1 s 10e-15
Cw2 d2 s 10.3e-15
Cw3 d2 d1 2e-15
.ends coupling
