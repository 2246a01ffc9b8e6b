v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {filt.sym} 600 0 0 0 {name=xfilt}
C {lab_pin.sym} 520 -120 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 520 -100 0 0 {name=l2 sig_type=std_logic lab=q0}
C {lab_pin.sym} 520 -80 0 0 {name=l3 sig_type=std_logic lab=q1}
C {lab_pin.sym} 520 -60 0 0 {name=l4 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 -40 0 0 {name=l5 sig_type=std_logic lab=q3}
C {lab_pin.sym} 520 -20 0 0 {name=l6 sig_type=std_logic lab=q4}
C {lab_pin.sym} 520 0 0 0 {name=l7 sig_type=std_logic lab=f0}
C {lab_pin.sym} 520 20 0 0 {name=l8 sig_type=std_logic lab=f1}
C {lab_pin.sym} 520 40 0 0 {name=l9 sig_type=std_logic lab=f2}
C {lab_pin.sym} 520 60 0 0 {name=l10 sig_type=std_logic lab=f3}
C {lab_pin.sym} 520 80 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -120 0 1 {name=l13 sig_type=std_logic lab=rfout}
C {vsource.sym} -500 0 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l14 sig_type=std_logic lab=supply}
C {lab_pin.sym} -500 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {ind.sym} -400 -100 0 0 {name=Lvdd value=\{lead\} m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l16 sig_type=std_logic lab=supply}
C {lab_pin.sym} -400 -70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {ind.sym} -400 100 0 0 {name=Lvss value=\{lead\} m=1}
C {lab_pin.sym} -400 70 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 130 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=Vrf value="0 ac 2" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l20 sig_type=std_logic lab=source}
C {lab_pin.sym} -300 30 0 0 {name=l21 sig_type=std_logic lab=0}
C {res.sym} -200 0 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l22 sig_type=std_logic lab=source}
C {lab_pin.sym} -200 30 0 0 {name=l23 sig_type=std_logic lab=rfin}
C {res.sym} 800 0 0 0 {name=Rload value=50 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l24 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 800 30 0 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -100 300 0 0 {name=Vq0 value=0 savecurrent=false}
C {lab_pin.sym} -100 270 0 0 {name=l26 sig_type=std_logic lab=q0}
C {lab_pin.sym} -100 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {vsource.sym} -20 300 0 0 {name=Vq1 value=0 savecurrent=false}
C {lab_pin.sym} -20 270 0 0 {name=l28 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {vsource.sym} 60 300 0 0 {name=Vq2 value=0 savecurrent=false}
C {lab_pin.sym} 60 270 0 0 {name=l30 sig_type=std_logic lab=q2}
C {lab_pin.sym} 60 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {vsource.sym} 140 300 0 0 {name=Vq3 value=0 savecurrent=false}
C {lab_pin.sym} 140 270 0 0 {name=l32 sig_type=std_logic lab=q3}
C {lab_pin.sym} 140 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {vsource.sym} 220 300 0 0 {name=Vq4 value=0 savecurrent=false}
C {lab_pin.sym} 220 270 0 0 {name=l34 sig_type=std_logic lab=q4}
C {lab_pin.sym} 220 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {vsource.sym} 300 300 0 0 {name=Vf0 value=0 savecurrent=false}
C {lab_pin.sym} 300 270 0 0 {name=l36 sig_type=std_logic lab=f0}
C {lab_pin.sym} 300 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {vsource.sym} 380 300 0 0 {name=Vf1 value=0 savecurrent=false}
C {lab_pin.sym} 380 270 0 0 {name=l38 sig_type=std_logic lab=f1}
C {lab_pin.sym} 380 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {vsource.sym} 460 300 0 0 {name=Vf2 value=0 savecurrent=false}
C {lab_pin.sym} 460 270 0 0 {name=l40 sig_type=std_logic lab=f2}
C {lab_pin.sym} 460 330 0 0 {name=l41 sig_type=std_logic lab=vss}
C {vsource.sym} 540 300 0 0 {name=Vf3 value=0 savecurrent=false}
C {lab_pin.sym} 540 270 0 0 {name=l42 sig_type=std_logic lab=f3}
C {lab_pin.sym} 540 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {code_shown.sym} -500 450 0 0 {name=bench only_toplevel=false value="* The target centre and the inductance of each lead, at the value that
* leaves the least rejection at 2f0 from 0.02 to 2 nH. The centre is not
* named f0, because the vector of the code pin f0 would hide it.
.param centre=1.55e9
.param lead=2n
.csparam centre=\{centre\}
.csparam logic_high=\{vdd\}

* Couplings of the neighbouring spirals at the filter's pitch
.include $ROOT/build/benches/couplings.spice

.control
set num_threads=1

* Results, kept in the constants plot across the analyses
let f0_mhz = 0
let fbw_pct = 0
let s21_db = 0
let rej_2f0_db = 0
let rej_wide_db = 0
let rl_in_db = 0
let idd_ma = 0
let f_code = 0
let q_code = 0
let f_end = 0
let found_hz = 0
let reference_db = 0
let skirt_db = 0
let pass_low = 0.8 * centre
let pass_high = 1.2 * centre
let wide_low = 0.5 * centre
let wide_high = 3.5 * centre

* The bench's one analysis of its own keeps the run within 20
set cal_limit = 19
.include $ROOT/benches/calibration.ctl

let f_code[0] = cal_f_code
let q_code[0] = cal_q_code
let f_end[0] = cal_f_end

* Supply current at the calibrated codes
op
let idd_ma[0] = -i(vsup) * 1e3

* Passband, from the calibration's analysis of the kept codes over the
* same 201 points, with the -3 dB edges found outward from the peak
setplot $cal_kept_plot
let s21 = db(v(rfout))
let s11 = db(v(rfin) - 1)
meas ac peak_db max s21
meas ac peak_hz max_at s21
let level = peak_db - 3
meas ac low_hz when s21=$&level rise=last from=$&pass_low to=$&peak_hz
meas ac high_hz when s21=$&level fall=1 from=$&peak_hz to=$&pass_high
let found_hz[0] = sqrt(low_hz * high_hz)
let f0_mhz[0] = found_hz / 1e6
let fbw_pct[0] = (high_hz - low_hz) / found_hz * 100
let s21_db[0] = peak_db
if peak_db < 0
  let reference_db[0] = peak_db
end
meas ac match_db find s11 at=$&found_hz
let rl_in_db[0] = -match_db

* Upper skirt inside the passband sweep, from 1.1 f0
let skirt_start = 1.1 * found_hz
meas ac skirt_edge_db find s21 at=$&skirt_start
meas ac skirt_top_db max s21 from=$&skirt_start to=$&pass_high
let skirt_db[0] = skirt_top_db
if skirt_edge_db > skirt_db
  let skirt_db[0] = skirt_edge_db
end

* Stopband from 0.5 to 3.5 times the centre
ac lin 201 $&wide_low $&wide_high
let s21 = db(v(rfout))
let second_hz = 2 * found_hz
let wide_end = 3 * found_hz
meas ac second_db find s21 at=$&second_hz
meas ac wide_top_db max s21 from=$&pass_high to=$&wide_end
meas ac wide_end_db find s21 at=$&wide_end
let rej_2f0_db[0] = reference_db - second_db
let stop_db = skirt_db
if wide_top_db > stop_db
  let stop_db = wide_top_db
end
if wide_end_db > stop_db
  let stop_db = wide_end_db
end
let rej_wide_db[0] = reference_db - stop_db

print f0_mhz fbw_pct s21_db rej_2f0_db rej_wide_db rl_in_db idd_ma f_code q_code f_end
.endc"}
T {The source is 2 V behind 50 ohm, so v(rfout) is S21 and v(rfin) - 1 is S11. The ports return to the block's vss, as probe grounds on its pads would, and the supply reaches vdd and vss through its leads.} -500 -250 0 0 0.3 0.3 {}
