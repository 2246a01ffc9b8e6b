* Sets the filter's f and Q codes from AC runs of S21, searching the Q code
* only below the highest code whose response shows no right-half-plane pole.

* Vectors that outlive the analyses are made in the constants plot and later
* changed only through [0], because a plain let after an analysis would make
* a new vector in that analysis's plot.
setplot const

* Inputs
let cal_centre = 0
let cal_level = 0
let cal_centre[0] = centre
let cal_level[0] = logic_high
if (cal_centre gt 0) and (cal_centre lt 1e12)
else
  echo "calibration failed: no positive centre frequency in Hz from .csparam centre"
  quit 1
end
if (cal_level gt 0) and (cal_level lt 10)
else
  echo "calibration failed: no positive logic level in V from .csparam logic_high"
  quit 1
end
* The braces are needed, because @$cal_source[dc] crashes ngspice-45
foreach cal_source vq0 vq1 vq2 vq3 vq4 vf0 vf1 vf2 vf3
  let cal_dc = 1e99
  let cal_dc[0] = @{$cal_source}[dc]
  if cal_dc lt 1e98
  else
    echo "calibration failed: no DC source $cal_source for a code pin"
    quit 1
  end
end

* Analysis limit
* Analysis limit. A bench that runs AC analyses of its own lowers it, so
* that the whole run stays within 20.
if $?cal_limit
else
  set cal_limit = 20
end
let cal_most = 0
let cal_most[0] = $cal_limit
if (cal_most ge 1) and (cal_most le 20) and (cal_most eq floor(cal_most))
else
  echo "calibration failed: cal_limit $cal_limit is not a whole number of analyses from 1 to 20"
  quit 1
end

* Window of 201 points
let cal_low_hz = 0.8 * cal_centre
let cal_high_hz = 1.2 * cal_centre
let cal_edge_ratio = 10 ^ (-3 / 20)

* atan follows set units=degrees in a bench, and this factor undoes it
let cal_radian = pi / (4 * atan(1))

* Search state
let cal_phase = 1
let cal_result = 0
let cal_weight = 8
let cal_trial_f = 0
let cal_trial_q = 0
let cal_probe = 0
let cal_keep = 0
let cal_rest = 0
let cal_bit = 0
let cal_f_code = 0
let cal_q_code = 0
let cal_q_top = 0
let cal_analyses = 0
let cal_last_centre = 0
let cal_last_peak_db = 0
let cal_last_admissible = 0
let cal_fine_f = 0
let cal_fine_centre = 0
let cal_other_f = 0
let cal_key = 0
let cal_run = 0
let cal_walk = 0
let cal_walk_q = 0
let cal_done = 0
let cal_kept_run = 0
let cal_kept_centre = 0
let cal_f_end = 0

* Records of every analysis by f code * 32 + Q code, so that no code pair
* is simulated twice, and the plots of the analyses in their order
let cal_seen_run = vector(512) * 0
let cal_seen_centre = vector(512) * 0
let cal_seen_peak = vector(512) * 0
let cal_seen_admissible = vector(512) * 0
set cal_plots = ( )

* Steps 1 to 4 are the four searches, step 5 the f neighbour and step 6 the
* last Q search at the kept f code, one code at a time. Step 7 puts the kept
* codes on the pins without an analysis.
while cal_phase lt 8

  * Codes of this step
  let cal_probe[0] = 1
  if cal_phase eq 1
    set cal_step = "f search"
    let cal_trial_f[0] = cal_result + cal_weight
    let cal_trial_q[0] = 0
  end
  if cal_phase eq 2
    set cal_step = "q top"
    let cal_trial_f[0] = cal_f_code
    let cal_trial_q[0] = cal_result + cal_weight
  end
  if cal_phase eq 3
    set cal_step = "q search"
    let cal_trial_f[0] = cal_f_code
    let cal_trial_q[0] = cal_result + cal_weight
    if cal_trial_q gt cal_q_top
      let cal_probe[0] = 0
    end
  end
  if cal_phase eq 4
    set cal_step = "f search again"
    let cal_trial_f[0] = cal_result + cal_weight
    let cal_trial_q[0] = cal_q_code
  end
  if cal_phase eq 5
    set cal_step = "f neighbour"
    let cal_trial_f[0] = cal_other_f
    let cal_trial_q[0] = cal_q_code
  end
  if cal_phase eq 6
    set cal_step = "q final"
    let cal_trial_f[0] = cal_f_code
    let cal_trial_q[0] = cal_walk_q + cal_walk
    if cal_trial_q gt cal_q_top
      let cal_probe[0] = 0
    end
    if cal_trial_q lt 0
      echo "calibration failed: no admissible Q code at f code $&cal_f_code has its peak at or below 0 dB"
      quit 1
    end
  end
  if cal_phase eq 7
    let cal_probe[0] = 0
    let cal_trial_f[0] = cal_f_code
    let cal_trial_q[0] = cal_q_code
  end

  * Codes onto the pins
  if (cal_probe eq 1) or (cal_phase eq 7)
    let cal_rest[0] = cal_trial_q
    let cal_bit[0] = 16
    foreach cal_source vq4 vq3 vq2 vq1 vq0
      if cal_rest ge cal_bit
        alter $cal_source dc = cal_level
        let cal_rest[0] = cal_rest - cal_bit
      else
        alter $cal_source dc = 0
      end
      let cal_bit[0] = cal_bit / 2
    end
    let cal_rest[0] = cal_trial_f
    let cal_bit[0] = 8
    foreach cal_source vf3 vf2 vf1 vf0
      if cal_rest ge cal_bit
        alter $cal_source dc = cal_level
        let cal_rest[0] = cal_rest - cal_bit
      else
        alter $cal_source dc = 0
      end
      let cal_bit[0] = cal_bit / 2
    end
  end

  * A code pair already simulated is read from its record
  let cal_key[0] = cal_trial_f * 32 + cal_trial_q
  let cal_run[0] = 0
  if cal_probe eq 1
    let cal_run[0] = cal_seen_run[cal_key]
  end
  if cal_run gt 0
    let cal_last_centre[0] = cal_seen_centre[cal_key]
    let cal_last_peak_db[0] = cal_seen_peak[cal_key]
    let cal_last_admissible[0] = cal_seen_admissible[cal_key]
    let cal_centre_mhz = cal_last_centre / 1e6
    set cal_verdict = "admissible"
    if cal_last_admissible eq 0
      set cal_verdict = "not admissible"
    end
    echo "calibration reuse of probe $&cal_run $cal_step: f code $&cal_trial_f, Q code $&cal_trial_q, peak $&cal_last_peak_db dB, centre $&cal_centre_mhz MHz, $cal_verdict"
  end

  if (cal_probe eq 1) and (cal_run eq 0)

    * Analysis
    if cal_analyses lt cal_most
    else
      echo "calibration failed: the limit of $&cal_most analyses is reached before f code $&cal_trial_f and Q code $&cal_trial_q"
      quit 1
    end
    setplot const
    ac lin 201 $&cal_low_hz $&cal_high_hz
    let cal_analyses[0] = cal_analyses + 1

    * The new plot, whole. The analysis starts from the constants plot, so
    * that one which makes no plot leaves the constants plot current.
    strcmp cal_same $curplot const
    if $cal_same eq 0
      echo "calibration failed: the AC analysis at f code $&cal_trial_f and Q code $&cal_trial_q made no plot"
      quit 1
    end
    set cal_plots = ( $cal_plots $curplot )
    let cal_points = 0
    let cal_points = length(frequency)
    if cal_points eq 201
    else
      echo "calibration failed: the AC analysis at f code $&cal_trial_f and Q code $&cal_trial_q gave $&cal_points of 201 points"
      quit 1
    end
    let cal_index = vector(201)
    let cal_hz = real(frequency)
    let cal_s21 = v(rfout)
    let cal_gain = mag(cal_s21)
    let cal_finite = 0
    let cal_finite = vecmin((cal_gain ge 0) and (cal_gain lt 1e30))
    if cal_finite eq 1
    else
      echo "calibration failed: S21 at f code $&cal_trial_f and Q code $&cal_trial_q is not a finite number at every point"
      quit 1
    end

    * Passband peak, the first of equal greatest points
    let cal_top = vecmax(cal_gain)
    let cal_peak = -1
    let cal_peak = 200 - vecmax((cal_gain ge cal_top) * (200 - cal_index))
    if (cal_peak gt 0) and (cal_peak lt 200)
    else
      echo "calibration failed: the greatest S21 at f code $&cal_trial_f and Q code $&cal_trial_q lies on the edge of the window"
      quit 1
    end

    * -3 dB edges outward from the peak, linear in magnitude between points
    let cal_edge_gain = cal_top * cal_edge_ratio
    let cal_under = cal_gain lt cal_edge_gain
    let cal_below = vecmax(cal_under * (cal_index lt cal_peak) * (cal_index + 1)) - 1
    let cal_above = 201 - vecmax(cal_under * (cal_index gt cal_peak) * (201 - cal_index))
    if cal_below ge 0
    else
      echo "calibration failed: no lower -3 dB edge in the window at f code $&cal_trial_f and Q code $&cal_trial_q"
      quit 1
    end
    if cal_above le 200
    else
      echo "calibration failed: no upper -3 dB edge in the window at f code $&cal_trial_f and Q code $&cal_trial_q"
      quit 1
    end
    let cal_inner = cal_below + 1
    let cal_edge_low = cal_hz[cal_below] + (cal_edge_gain - cal_gain[cal_below]) * (cal_hz[cal_inner] - cal_hz[cal_below]) / (cal_gain[cal_inner] - cal_gain[cal_below])
    let cal_inner = cal_above - 1
    let cal_edge_high = cal_hz[cal_inner] + (cal_gain[cal_inner] - cal_edge_gain) * (cal_hz[cal_above] - cal_hz[cal_inner]) / (cal_gain[cal_inner] - cal_gain[cal_above])
    let cal_probe_centre = sqrt(cal_edge_low * cal_edge_high)
    let cal_fbw = (cal_edge_high - cal_edge_low) / cal_probe_centre

    * Group delay at the peak from the turn between its neighbours. The
    * half-angle form needs no atan2, and a turn of exactly half a cycle
    * counts as a negative delay.
    let cal_before = cal_peak - 1
    let cal_after = cal_peak + 1
    let cal_turn = cal_s21[cal_after] / cal_s21[cal_before]
    let cal_angle = pi
    if (mag(cal_turn) + real(cal_turn)) gt 0
      let cal_angle = 2 * atan(imag(cal_turn) / (mag(cal_turn) + real(cal_turn))) * cal_radian
    end
    let cal_delay = -cal_angle / (2 * pi * (cal_hz[cal_after] - cal_hz[cal_before]))
    let cal_peak_db = 0
    let cal_peak_db = db(cal_top)

    * Every measure a number
    let cal_measured = 0
    let cal_measured = (cal_edge_low gt 0) and (cal_edge_high gt cal_edge_low) and (cal_probe_centre lt 1e15)
    let cal_measured = cal_measured and (cal_delay gt -1) and (cal_delay lt 1) and (cal_peak_db gt -1000) and (cal_peak_db lt 1000)
    if cal_measured eq 1
    else
      echo "calibration failed: a measure at f code $&cal_trial_f and Q code $&cal_trial_q is not a finite number"
      quit 1
    end
    let cal_last_centre[0] = cal_probe_centre
    let cal_last_peak_db[0] = cal_peak_db
    let cal_last_admissible[0] = cal_delay gt 0

    * Trace, kept free of the figure form so that no reader takes it for one.
    * The line is quoted, because ngspice drops commas from plain echo words.
    let cal_peak_mhz = cal_hz[cal_peak] / 1e6
    let cal_low_mhz = cal_edge_low / 1e6
    let cal_high_mhz = cal_edge_high / 1e6
    let cal_centre_mhz = cal_probe_centre / 1e6
    let cal_fbw_pct = cal_fbw * 100
    let cal_delay_ns = cal_delay * 1e9
    set cal_verdict = "admissible"
    if cal_last_admissible eq 0
      set cal_verdict = "not admissible"
    end
    echo "calibration probe $&cal_analyses $cal_step: f code $&cal_trial_f, Q code $&cal_trial_q, peak $&cal_peak_db dB at $&cal_peak_mhz MHz, edges $&cal_low_mhz and $&cal_high_mhz MHz, centre $&cal_centre_mhz MHz, fbw $&cal_fbw_pct %, group delay $&cal_delay_ns ns, $cal_verdict"

    * Record
    let cal_seen_run[cal_key] = cal_analyses
    let cal_seen_centre[cal_key] = cal_last_centre
    let cal_seen_peak[cal_key] = cal_last_peak_db
    let cal_seen_admissible[cal_key] = cal_last_admissible
  end

  * Outcome of the step
  let cal_keep[0] = 0
  if cal_phase eq 1
    if cal_last_admissible eq 1
    else
      echo "calibration failed: Q code 0 is not admissible at f code $&cal_trial_f"
      quit 1
    end
    let cal_keep[0] = cal_last_centre ge cal_centre
  end
  if cal_phase eq 2
    let cal_keep[0] = cal_last_admissible
  end
  if (cal_phase eq 3) or (cal_phase eq 6)
    if cal_probe eq 1
      let cal_keep[0] = cal_last_admissible and (cal_last_peak_db le 0)
    end
  end
  if cal_phase eq 4
    let cal_keep[0] = cal_last_centre ge cal_centre
  end

  * Successive approximation, f0 falling as the f code rises
  if (cal_phase eq 1) or (cal_phase eq 4)
    if cal_keep eq 1
      let cal_result[0] = cal_trial_f
    end
  end
  if (cal_phase eq 2) or (cal_phase eq 3)
    if cal_keep eq 1
      let cal_result[0] = cal_trial_q
    end
  end

  * Next step
  if cal_phase eq 7
    let cal_phase[0] = 8
  end

  * The last Q search walks up from the code of the f search while codes
  * pass, or down from it until one passes, because S21 is only known to
  * rise with the Q code below the top. Its first code always has a record.
  if cal_phase eq 6
    let cal_done[0] = cal_probe eq 0
    if cal_walk eq 0
      let cal_walk[0] = 1 - 2 * (cal_keep eq 0)
    else
      if cal_keep eq 1
        let cal_q_code[0] = cal_trial_q
        let cal_done[0] = cal_walk lt 0
      else
        let cal_done[0] = cal_walk gt 0
      end
    end
    let cal_walk_q[0] = cal_trial_q
    if cal_done eq 1
      let cal_phase[0] = 7
    end
  end
  if cal_phase eq 5
    let cal_f_code[0] = cal_fine_f
    if abs(cal_last_centre - cal_centre) lt abs(cal_fine_centre - cal_centre)
      let cal_f_code[0] = cal_other_f
    end
    if abs(cal_last_centre - cal_centre) eq abs(cal_fine_centre - cal_centre)
      if cal_other_f lt cal_fine_f
        let cal_f_code[0] = cal_other_f
      end
    end
    let cal_walk[0] = 0
    let cal_walk_q[0] = cal_q_code
    let cal_phase[0] = 6
  end
  if cal_phase lt 5
    let cal_weight[0] = cal_weight / 2
  end
  if (cal_phase eq 1) and (cal_weight lt 2)
    let cal_f_code[0] = cal_result
    let cal_result[0] = 0
    let cal_weight[0] = 16
    let cal_phase[0] = 2
  end
  if ((cal_phase eq 2) or (cal_phase eq 3)) and (cal_weight lt 1)
    if cal_phase eq 2
      let cal_q_top[0] = cal_result
    else
      let cal_q_code[0] = cal_result
    end
    let cal_result[0] = 0
    let cal_weight[0] = 8
    let cal_phase[0] = cal_phase + 1
    if cal_phase eq 3
      let cal_weight[0] = 16
    end
  end

  * The last f probe's neighbour across the centre, or code 14 when code 15
  * still lies above it
  if (cal_phase eq 4) and (cal_weight lt 1)
    let cal_fine_f[0] = cal_trial_f
    let cal_fine_centre[0] = cal_last_centre
    if cal_last_centre ge cal_centre
      let cal_other_f[0] = cal_trial_f + 1
      if cal_trial_f eq 15
        let cal_other_f[0] = 14
      end
    else
      let cal_other_f[0] = cal_trial_f - 1
    end
    let cal_phase[0] = 5
  end
end

* The kept codes' analysis, and whether the f code ended on a range end
* with the centre beyond it
setplot const
let cal_key[0] = cal_f_code * 32 + cal_q_code
let cal_kept_run[0] = cal_seen_run[cal_key]
if cal_kept_run gt 0
else
  echo "calibration failed: the kept f code $&cal_f_code and Q code $&cal_q_code have no analysis"
  quit 1
end
let cal_count = 0
foreach cal_plot $cal_plots
  let cal_count[0] = cal_count + 1
  if cal_count eq cal_kept_run
    set cal_kept_plot = $cal_plot
  end
end
let cal_kept_centre[0] = cal_seen_centre[cal_key]
if (cal_f_code eq 15) and (cal_kept_centre gt cal_centre)
  let cal_f_end[0] = 1
end
if (cal_f_code eq 0) and (cal_kept_centre lt cal_centre)
  let cal_f_end[0] = -1
end

* Results
echo "calibration kept f code $&cal_f_code and Q code $&cal_q_code with the admissible top at Q code $&cal_q_top after $&cal_analyses analyses, in plot $cal_kept_plot"
print cal_f_code cal_q_code cal_q_top cal_analyses cal_f_end
