* bpf3 ideal ladder with a shared vdd return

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

* inverters and tanks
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

* tap decoupling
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
let fstart = 0.5*1.55e9
let fstop = 3.5*1.55e9
let plo = 0.85*1.55e9
let phi = 1.15*1.55e9

* trim f0 with the rail grounded
* The -3 dB edges are searched outward from the passband peak, so that
* a rail spur in the stopband cannot be taken for an edge.
let trim = 1
repeat 3
  alterparam ctrim = $&trim
  reset
  ac lin 3001 $&fstart $&fstop
  let s21 = db(v(rfout))
  meas ac pk max s21 from=$&plo to=$&phi
  let level = pk - 3
  let near = pk - 1e-3
  meas ac fpk when s21=$&near rise=1 from=$&plo to=$&phi
  meas ac flo when s21=$&level rise=last from=$&fstart to=$&fpk
  meas ac fhi when s21=$&level fall=1 from=$&fpk to=$&fstop
  let trim = trim*((flo+fhi)/2/1.55e9)^2
end
alterparam ctrim = $&trim
reset

* lossless ladder
alterparam qu = 1e9
reset
ac lin 3001 1.4e9 1.7e9
let s21 = db(v(rfout))
meas ac top max s21
meas ac r1 when s21=-0.1 rise=1
meas ac r2 when s21=-0.1 fall=last
meas ac dip min s21 from=$&r1 to=$&r2
meas ac e1 when s21=-3 rise=1
meas ac e2 when s21=-3 fall=last
let ripple_db = top - dip
let ripple_bw_pct = 200*(r2-r1)/(r1+r2)
let lossless_fbw_pct = 200*(e2-e1)/(e1+e2)
echo "ripple_db = $&ripple_db"
echo "ripple_bw_pct = $&ripple_bw_pct"
echo "lossless_fbw_pct = $&lossless_fbw_pct"
alterparam qu = 95
reset

* elements used
let c01_pf = @c01a[capacitance]*1e12
let c01p_pf = c01_pf/(1+(2*pi*1.55e9*c01_pf*1e-12*50)^2)
let c12_pf = @c12a[capacitance]*1e12
let ct1_pf = @ct1[capacitance]*1e12
let ct2_pf = @ct2[capacitance]*1e12
let cbal1_pf = @cb1[capacitance]*1e12
let cbal2_pf = @cb2[capacitance]*1e12
let lhalf_nh = @l1x[inductance]*1e9
let rloss_ohm = @rq1[resistance]
echo "ctrim = $&trim"
echo "c01_pf = $&c01_pf"
echo "c01p_pf = $&c01p_pf"
echo "c12_pf = $&c12_pf"
echo "ct1_pf = $&ct1_pf"
echo "ct2_pf = $&ct2_pf"
echo "cbal1_pf = $&cbal1_pf"
echo "cbal2_pf = $&cbal2_pf"
echo "lhalf_nh = $&lhalf_nh"
echo "rloss_ohm = $&rloss_ohm"

* rail and decoupling sweep
foreach cdec_pf 0 5 20 50 100
  foreach lrail_nh 0 0.07 0.2 0.5 1
    let cdec = $cdec_pf*1e-12
    let lrail = $lrail_nh*1e-9
    alterparam cdec = $&cdec
    alterparam lrail = $&lrail
    reset
    ac lin 3001 $&fstart $&fstop
    let s21 = db(v(rfout))
    meas ac pk max s21 from=$&plo to=$&phi
    let level = pk - 3
    let near = pk - 1e-3
    meas ac fpk when s21=$&near rise=1 from=$&plo to=$&phi
    meas ac flo when s21=$&level rise=last from=$&fstart to=$&fpk
    meas ac fhi when s21=$&level fall=1 from=$&fpk to=$&fstop
    let fc = (flo+fhi)/2
    let f2 = 2*fc
    let w1 = 1.1*fc
    let w3 = 3*fc
    let l9 = 0.9*fc
    meas ac s2 find s21 at=$&f2
    meas ac wide max s21 from=$&w1 to=$&w3
    meas ac low max s21 from=$&fstart to=$&l9
    * meas keeps about six digits, so each worst point is located within 1e-4 dB
    let freq = real(frequency)
    let wide_mhz = vecmax(freq*(s21 ge wide-1e-4)*(freq ge w1)*(freq le w3))/1e6
    let low_mhz = vecmax(freq*(s21 ge low-1e-4)*(freq le l9))/1e6
    let f0_mhz = fc/1e6
    let fbw_pct = 100*(fhi-flo)/fc
    let ref = min(pk, 0)
    let rej_2f0_db = ref - s2
    let rej_wide_db = ref - wide
    let rej_low_db = ref - low
    echo "lrail_nh = $lrail_nh cdec_pf = $cdec_pf f0_mhz = $&f0_mhz fbw_pct = $&fbw_pct s21_db = $&pk rej_2f0_db = $&rej_2f0_db rej_wide_db = $&rej_wide_db wide_mhz = $&wide_mhz rej_low_db = $&rej_low_db low_mhz = $&low_mhz"
  end
end

* leak path at 2f0
alterparam cdec = 0
alterparam lrail = 0.07e-9
reset
ac lin 1 3.1e9 3.1e9
let iin = (v(src)-v(rfin))/50
let tap_gain = mag(i(lrail)/iin)
let x3_gain = mag(v(x3)/v(vdd_rail))
let leak_db = db(v(rfout))
echo "tap_gain = $&tap_gain"
echo "x3_gain = $&x3_gain"
echo "leak_db = $&leak_db"

* same without balancing capacitors
* They are altered as instances, because cbal1 and cbal2 also set the tanks.
alter cb1 1e-18
alter cb2 1e-18
alter cb3 1e-18
ac lin 1 3.1e9 3.1e9
let leak_nobal_db = db(v(rfout))
echo "leak_nobal_db = $&leak_nobal_db"
.endc

.end
