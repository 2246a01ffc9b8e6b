* tauvane bpf3 ideal-element study of the shared vdd return

* design targets
.param f0 = 1.55e9
.param w0 = {6.283185307179586*f0}
.param z0 = 50
.param fbw = 0.05
.param qu = 95
.param g1 = 1.0316
.param g2 = 1.1474

* centre-tapped spiral
.param ldiff = 4e-9
.param kspiral = 0.8
.param lhalf = {ldiff/(2*(1+kspiral))}

* tank and inverters
.param cres = {1/(w0*w0*ldiff)}
.param bx = {4*w0*cres}
.param j01 = {sqrt(bx*fbw/(z0*g1))}
.param j12 = {fbw*bx/sqrt(g1*g2)}
.param c01 = {j01/(w0*sqrt(1-(j01*z0)**2))}
.param c01p = {c01/(1+(w0*c01*z0)**2)}
.param c12 = {j12/w0}
.param cbal1 = {c01p+c12}
.param cbal2 = {2*c12}
.param ctrim = 1
.param ct1 = {ctrim*(cres-(c01p+c12+cbal1)/4)}
.param ct2 = {ctrim*(cres-(2*c12+cbal2)/4)}
.param rloss = {qu/(w0*cres)}

* rail and decoupling
.param lrail = 0
.param cdec = 0
.param rdec = 0.2
.param ldec = 20e-12

* ports
vs src 0 dc 0 ac 2
rs src rfin {z0}
rl rfout 0 {z0}

* inverters
c01a rfin x1 {c01}
c12a x1 x2 {c12}
c12b x2 x3 {c12}
c01b x3 rfout {c01}

* resonator 1
l1x x1 vdd_rail {lhalf}
l1y vdd_rail y1 {lhalf}
k1 l1x l1y {kspiral}
ct1 x1 y1 {ct1}
rq1 x1 y1 {rloss}
cb1 y1 0 {cbal1}

* resonator 2
l2x x2 vdd_rail {lhalf}
l2y vdd_rail y2 {lhalf}
k2 l2x l2y {kspiral}
ct2 x2 y2 {ct2}
rq2 x2 y2 {rloss}
cb2 y2 0 {cbal2}

* resonator 3
l3x x3 vdd_rail {lhalf}
l3y vdd_rail y3 {lhalf}
k3 l3x l3y {kspiral}
ct3 x3 y3 {ct1}
rq3 x3 y3 {rloss}
cb3 y3 0 {cbal1}

* supply return
lrail vdd_rail 0 {lrail}

* local decoupling
rd1 vdd_rail d1 {rdec}
ld1 d1 e1 {ldec}
cd1 e1 0 {cdec}
rd2 vdd_rail d2 {rdec}
ld2 d2 e2 {ldec}
cd2 e2 0 {cdec}
rd3 vdd_rail d3 {rdec}
ld3 d3 e3 {ldec}
cd3 e3 0 {cdec}

.control
set num_threads=1
ac lin 3001 775e6 5425e6
let s21 = db(v(rfout))
meas ac pk max s21 from=1.3e9 to=1.8e9
let lvl = pk - 3
meas ac flo when s21=lvl rise=last from=775e6 to=1.55e9
meas ac fhi when s21=lvl fall=1 from=1.55e9 to=2.3e9
alterparam ctrim = 0.97
reset
ac lin 3001 775e6 5425e6
let s21 = db(v(rfout))
meas ac pk max s21 from=1.3e9 to=1.8e9
.endc
.end
