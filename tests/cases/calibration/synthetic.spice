* A synthetic filter of ideal elements with the pins of filt, for the
* calibration tests. S21 is gain / Y, where Y is the admittance of one
* parallel tank: inductance, tank plus step per f code, and a conductance of
* loss less per_code per Q code, plus per_f_code per f code, and less drop
* from f code drop_from on.
* A second, fixed tank adds second_gain / Y2 when second_gain is not 0.

.subckt synthetic rfin rfout q0 q1 q2 q3 q4 f0 f1 f2 f3 vdd vss
+ high=1.2 inductance=1n tank=9p step=0.2p loss=5m per_code=0.2m gain=4m
+ per_f_code=0 drop=0 drop_from=16
+ second_gain=0 second_inductance=1n second_tank=10p second_loss=1m

* Input port, matched, and the drive into each tank
Rin rfin vss 50
Gdrive vss x rfin vss 10m
Gsecond vss y rfin vss 10m

* Tank and f bank, each bit a capacitor behind a switch of 1 kS or 1 nS. The
* switch is a B source, because ngspice-45's S switch passes no AC current.
Ltank x vss {inductance}
Ctank x vss {tank}
Cbit0 x b0 {step}
Cbit1 x b1 {2 * step}
Cbit2 x b2 {4 * step}
Cbit3 x b3 {8 * step}
Bbit0 b0 vss I = V(b0, vss) * (V(f0, vss) > {high / 2} ? 1e3 : 1e-9)
Bbit1 b1 vss I = V(b1, vss) * (V(f1, vss) > {high / 2} ? 1e3 : 1e-9)
Bbit2 b2 vss I = V(b2, vss) * (V(f2, vss) > {high / 2} ? 1e3 : 1e-9)
Bbit3 b3 vss I = V(b3, vss) * (V(f3, vss) > {high / 2} ? 1e3 : 1e-9)

* Conductance set by the codes. Only its AC linearisation matters, because
* x sits at 0 V.
Bloss x vss I = V(x, vss) * ({loss} - {per_code} * (V(q0, vss) + 2 * V(q1, vss) + 4 * V(q2, vss)
+ + 8 * V(q3, vss) + 16 * V(q4, vss)) / {high}
+ + {per_f_code} * (V(f0, vss) + 2 * V(f1, vss) + 4 * V(f2, vss) + 8 * V(f3, vss)) / {high}
+ - ((V(f0, vss) + 2 * V(f1, vss) + 4 * V(f2, vss) + 8 * V(f3, vss)) / {high} > {drop_from} - 0.5 ? {drop} : 0))

* Second tank
Lsecond y vss {second_inductance}
Csecond y vss {second_tank}
Gsecond_loss y vss y vss {second_loss}

* Output as a current into the 50 ohm load, which the drive of 10 mS makes
* gain / Y
Gout vss rfout x vss {2 * gain}
Gout_second vss rfout y vss {2 * second_gain}

* Supply load
Rdd vdd vss 1meg
.ends
