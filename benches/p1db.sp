COSQEF input 1 dB compression bench

.include ../spice/cosqef.spice
.include harness.inc

* drive a stepped tone from the 50 Ohm differential source
* The EMF for an available power of P dBm is sqrt(8*50*1m*10^(P/10)) peak.
* Every level lasts tone_level_periods whole periods, and the first one
* tone_lead_periods more, so the amplitude changes only where the sine
* crosses zero.
.param tone_freq=2.44e9
.param tone_lead_periods=40
.param tone_level_periods=70
.param tone_first_dbm=-50
.param tone_step_db=2
Bstim stim 0 v = sqrt(0.4*pow(10, (tone_first_dbm + tone_step_db*max(0, floor((time*tone_freq - tone_lead_periods)/tone_level_periods)))/10))*sin(2*pi*tone_freq*time)

.include trim.ctl

.control
setplot const
let tone_levels = 18
let tone_first_dbm = -50
let tone_step_db = 2
let window_periods = 12

* refuse a corner whose trimmed filter oscillates
if corner_sign ne 1
  echo "Error: p1db found the sign of the trimmed filter reversed at the corner, so it oscillates and has no compression point"
  quit 1
end

* Round the tone to 10 kHz, so that the source and the Fourier windows use
* the same printed value. Each level settles for six envelope time
* constants of Q/(pi f0) before its window, the first level for ten.
let tone_f = floor(corner_f0/1e4 + 0.5)*1e4
let settle_periods = ceil(6*corner_q/pi)
let lead_periods = ceil(4*corner_q/pi)
let level_periods = settle_periods + window_periods
let tone_stop = (lead_periods + tone_levels*level_periods)/tone_f
let tone_mhz = tone_f/1e6
echo "p1db tone: $&tone_mhz MHz, $&tone_levels levels of $&level_periods periods from $&tone_first_dbm dBm in $&tone_step_db dB steps"
alterparam tone_freq = $&tone_f
alterparam tone_lead_periods = $&lead_periods
alterparam tone_level_periods = $&level_periods
alterparam tone_first_dbm = $&tone_first_dbm
alterparam tone_step_db = $&tone_step_db
reset

* run the transient with at most 4 ps a step, trapezoidal
* The stop time is passed as six digits, so the end is checked to 10 ppm.
option method=trap
save v(outp) v(outn)
tran 1p $&tone_stop 0 $&tran_max_step
let tran_end = time[length(time) - 1]
if tran_end lt tone_stop*(1 - 1e-5)
  echo "Error: p1db transient stopped at $&tran_end s of $&tone_stop s"
  quit 1
end

* mix the differential output down and integrate it by trapezoids
let out_diff = v(outp) - v(outn)
let out_cos = out_diff*cos(2*pi*tone_f*time)
let out_sin = out_diff*sin(2*pi*tone_f*time)
let last = length(time) - 1
let before_last = last - 1
let seg_left = time[0,$&before_last]
let seg_right = time[1,$&last]
let seg_length = seg_right - seg_left
let seg_middle = (seg_left + seg_right)/2
let seg_cos = (out_cos[0,$&before_last] + out_cos[1,$&last])/2*seg_length
let seg_sin = (out_sin[0,$&before_last] + out_sin[1,$&last])/2*seg_length
let seg_count = length(seg_length)

* take the fundamental over the last window of each level
let window = window_periods/tone_f
echo "step emf_peak_v out_peak_v" > p1db_steps.txt
let level = 0
while level lt tone_levels
  let t_stop = (lead_periods + (level + 1)*level_periods)/tone_f
  let t_start = t_stop - window
  let inside = (seg_middle ge t_start)*(seg_middle lt t_stop)
  let covered = mean(seg_length*inside)*seg_count
  if covered lt 0.99*window
    echo "Error: p1db window of level $&level holds $&covered s of simulation, not $&window s"
    quit 1
  end
  let fund_cos = mean(seg_cos*inside)*seg_count
  let fund_sin = mean(seg_sin*inside)*seg_count
  let out_peak = 2*sqrt(fund_cos^2 + fund_sin^2)/covered
  let emf_peak = sqrt(0.4*10^((tone_first_dbm + tone_step_db*level)/10))
  echo "$&level $&emf_peak $&out_peak" >> p1db_steps.txt
  let level = level + 1
end

* report the tone and the codes
echo "p1db_f0_mhz = $&tone_mhz"
echo "p1db_f_code = $&trim_f"
echo "p1db_q_code = $&trim_q"
.endc

.end
