Q mirror bench: qdac tail current at every Q code

* Sizes of qdac, widths in um
.param base_units=8 unit_width=4 reference_width=4 reference_fingers=6
.csparam base_units={base_units}
.csparam unit_width={unit_width}
.csparam reference_width={reference_width}
.csparam reference_fingers={reference_fingers}

* Supply and reference
Vdd vdd 0 {vdd}
Vsense vdd top 0
* The rppd is 1 um wide and 14.75 um long (about 3.9 kohm), which with iref
* at 0.43 V gives 200 uA at tt and 27 C.
XR top iref 0 rppd w=1u l=14.75u b=0

* Code pins
Vq0 q0 0 0
Vq1 q1 0 0
Vq2 q2 0 0
Vq3 q3 0 0
Vq4 q4 0 0

* Tail node
* out is held at the tail voltage of the cross-coupled pair, found by an
* operating point of build/spice/xcp.spice at tt and 27 C with d1 and d2 at
* 1.2 V and 1.2 mA drawn from s.
.param tail_voltage=0.643
Vout out 0 {tail_voltage}

Xmirror iref q0 q1 q2 q3 q4 out vdd 0 qdac

.control
set num_threads=1

* Results, kept in the constants plot across operating points
let current_ua = vector(32) * 0
let reference_ua = vector(32) * 0
let supply = 0
let code = 0
let rest = 0
let weight = 0

* Supply level for the code pins
op
let supply[0] = v(vdd)

* Codes 0 to 31, q4 first
repeat 32
  let rest[0] = code
  let weight[0] = 16
  foreach pin vq4 vq3 vq2 vq1 vq0
    if rest >= weight
      alter $pin dc = supply
      let rest[0] = rest - weight
    else
      alter $pin dc = 0
    end
    let weight[0] = weight / 2
  end
  op
  let current_ua[$&code] = -i(vout) * 1e6
  let reference_ua[$&code] = i(vsense) * 1e6
  let i_code_$&code = current_ua[$&code]
  print i_code_$&code
  let code[0] = code + 1
end

let iref_ua = reference_ua[0]
print iref_ua

* Steps
let step_min_ua = 1e9
let code[0] = 1
repeat 31
  let below = code - 1
  let step_ua = current_ua[$&code] - current_ua[$&below]
  print step_ua
  if step_ua < step_min_ua
    let step_min_ua = step_ua
  end
  let code[0] = code + 1
end
print step_min_ua

* Ratio error against the unit sizes
let ratio_err_pct = 0
let code[0] = 0
repeat 32
  let expected = reference_ua[$&code] * (base_units + code) * unit_width / (reference_width * reference_fingers)
  let deviation = abs(current_ua[$&code] / expected - 1) * 100
  if deviation > ratio_err_pct
    let ratio_err_pct = deviation
  end
  let code[0] = code + 1
end
print ratio_err_pct
.endc

.end
