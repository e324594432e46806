COSQEF ac bench

.include ../spice/cosqef.spice
.include harness.inc
Vstim stim 0 0
.include trim.ctl

.control
setplot const

* report the trimmed filter at the corner
let f0_mhz = corner_f0/1e6
let q_loaded = corner_q*corner_sign
let gain_db = corner_gain_db
let f_code_exact = floor(trim_f_exact*100 + 0.5)/100
echo "f_code = $&trim_f"
echo "f_code_exact = $&f_code_exact"
echo "q_code = $&trim_q"
echo "f0_mhz = $&f0_mhz"
echo "q_loaded = $&q_loaded"
echo "gain_db = $&gain_db"

* f0 of both neighbouring frequency codes and the trimmed one, at the corner
* At either end of the code range the one neighbour stands for both.
let step_codes = vector(3)
let step_codes[0] = trim_f - 1 + 2*(trim_f eq 0)
let step_codes[1] = trim_f + 1 - 2*(trim_f eq 15)
let step_codes[2] = trim_f
let step_f0 = vector(3)*0
let step_index = 0
while step_index lt 3
  let step_code = step_codes[step_index]
  alterparam fcode = $&step_code
  reset
  save v(inp) v(inn) v(outp) v(outn)
  ac lin 1201 2.2e9 2.8e9
  let step_response = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac step_peak max_at step_response from=2.2e9 to=2.8e9
  set step_peak = "$&step_peak"
  setplot const
  let step_f0[step_index] = $step_peak
  let step_index = step_index + 1
end
let f_step_down_mhz = abs(step_f0[0] - step_f0[2])/1e6
let f_step_up_mhz = abs(step_f0[1] - step_f0[2])/1e6
echo "f_step_down_mhz = $&f_step_down_mhz"
echo "f_step_up_mhz = $&f_step_up_mhz"

* tail drain voltages at the corner
save v(outp) v(xdut.xcore.xgm_common) v(xdut.xcore.tail)
op
let headroom_input_tail_v = v(xdut.xcore.xgm_common)
let headroom_negative_gm_tail_v = v(xdut.xcore.tail)
let headroom_buffer_sink_v = v(outp)
echo "headroom_input_tail_v = $&headroom_input_tail_v"
echo "headroom_negative_gm_tail_v = $&headroom_negative_gm_tail_v"
echo "headroom_buffer_sink_v = $&headroom_buffer_sink_v"

* write the trimmed response at the corner for the datasheet
alterparam fcode = $&trim_f
alterparam qcode = $&trim_q
reset
save v(inp) v(inn) v(outp) v(outn)
ac lin 501 2.2e9 2.7e9
let response = (v(outp) - v(outn))/(v(inp) - v(inn))
let response_db = db(response)
let response_deg = 180/pi*cph(response)
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt response_db response_deg
.endc

.end
