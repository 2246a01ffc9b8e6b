v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ftrim.sym} 600 0 0 0 {name=xbank}
C {lab_pin.sym} 520 -60 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 520 -40 0 0 {name=l2 sig_type=std_logic lab=n}
C {lab_pin.sym} 520 -20 0 0 {name=l3 sig_type=std_logic lab=f0}
C {lab_pin.sym} 520 0 0 0 {name=l4 sig_type=std_logic lab=f1}
C {lab_pin.sym} 520 20 0 0 {name=l5 sig_type=std_logic lab=f2}
C {lab_pin.sym} 520 40 0 0 {name=l6 sig_type=std_logic lab=f3}
C {lab_pin.sym} 520 60 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -200 0 0 0 {name=Vp value="\{vdd\} ac 0.5" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l10 sig_type=std_logic lab=p}
C {lab_pin.sym} -200 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -100 0 0 0 {name=Vn value="\{vdd\} ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -100 -30 0 0 {name=l12 sig_type=std_logic lab=n}
C {lab_pin.sym} -100 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} 0 0 0 0 {name=Vf0 value=0 savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l14 sig_type=std_logic lab=f0}
C {lab_pin.sym} 0 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} 80 0 0 0 {name=Vf1 value=0 savecurrent=false}
C {lab_pin.sym} 80 -30 0 0 {name=l16 sig_type=std_logic lab=f1}
C {lab_pin.sym} 80 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=Vf2 value=0 savecurrent=false}
C {lab_pin.sym} 160 -30 0 0 {name=l18 sig_type=std_logic lab=f2}
C {lab_pin.sym} 160 30 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} 240 0 0 0 {name=Vf3 value=0 savecurrent=false}
C {lab_pin.sym} 240 -30 0 0 {name=l20 sig_type=std_logic lab=f3}
C {lab_pin.sym} 240 30 0 0 {name=l21 sig_type=std_logic lab=0}
C {code_shown.sym} -300 150 0 0 {name=bench only_toplevel=false value="* The filter's centre frequency, where the bank is measured. It is not
* named f0, because the vector of the code pin f0 would hide it.
.param centre=1.55e9
.csparam centre=\{centre\}

.control
set num_threads=1

* Results, kept in the constants plot across the AC runs
let c_ff = vector(16) * 0
let quality = vector(16) * 0
let supply = 0
let code = 0
let rest = 0
let weight = 0

* Supply level for the code pins
op
let supply[0] = v(vdd)

* Codes 0 to 15, f3 first, with one AC point at the centre each. p and n differ
* by 1 V, so the admittance across the bank is the current into p.
repeat 16
  let rest[0] = code
  let weight[0] = 8
  foreach pin vf3 vf2 vf1 vf0
    if rest >= weight
      alter $pin dc = supply
      let rest[0] = rest - weight
    else
      alter $pin dc = 0
    end
    let weight[0] = weight / 2
  end
  ac lin 1 $&centre $&centre
  let admittance = (i(vn) - i(vp)) / 2
  let c_ff[$&code] = imag(admittance) / (2 * pi * real(frequency)) * 1e15
  let quality[$&code] = imag(admittance) / real(admittance)
  let c_code_\{$&code\}_ff = c_ff[$&code]
  let q_code_$&code = quality[$&code]
  print c_code_\{$&code\}_ff q_code_$&code
  let code[0] = code + 1
end

let c_off_ff = c_ff[0]
let c_on_ff = c_ff[15]
print c_off_ff c_on_ff

* Steps and the least Q
let step_min_ff = 1e9
let q_min = quality[0]
let code[0] = 1
repeat 15
  let below = code - 1
  let step_ff = c_ff[$&code] - c_ff[$&below]
  print step_ff
  if step_ff < step_min_ff
    let step_min_ff = step_ff
  end
  if quality[$&code] < q_min
    let q_min = quality[$&code]
  end
  let code[0] = code + 1
end
print step_min_ff q_min
.endc"}
T {p and n sit at vdd, as the tank nodes do on the spiral's centre tap, and are driven in antiphase with 0.5 V each.} -300 -150 0 0 0.3 0.3 {}
