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
echo "f_code = $&trim_f"
echo "q_code = $&trim_q"
echo "f0_mhz = $&f0_mhz"
echo "q_loaded = $&q_loaded"
echo "gain_db = $&gain_db"

* f0 of both neighbouring frequency codes, at the corner
* At either end of the code range the one neighbour stands for both.
let step_trim_f = trim_f
let step_low_f = trim_f - 1 + 2*(trim_f eq 0)
let step_high_f = trim_f + 1 - 2*(trim_f eq 15)
alterparam fcode = $&step_low_f
reset
save v(inp) v(inn) v(outp) v(outn)
ac lin 1201 2.2e9 2.8e9
let step_response = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac low_f0 max_at step_response from=2.2e9 to=2.8e9
set low_f0 = "$&low_f0"
alterparam fcode = $&step_high_f
reset
ac lin 1201 2.2e9 2.8e9
let step_response = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac high_f0 max_at step_response from=2.2e9 to=2.8e9
set high_f0 = "$&high_f0"
alterparam fcode = $&step_trim_f
reset
ac lin 1201 2.2e9 2.8e9
let step_response = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac step_f0 max_at step_response from=2.2e9 to=2.8e9
let f_step_down_mhz = abs($low_f0 - step_f0)/1e6
let f_step_up_mhz = abs($high_f0 - step_f0)/1e6
echo "f_step_down_mhz = $&f_step_down_mhz"
echo "f_step_up_mhz = $&f_step_up_mhz"

* tail drain voltages at the corner
save v(outp) v(xdut.xcore.xgm.common) v(xdut.xcore.tail)
op
let headroom_input_tail_v = v(xdut.xcore.xgm.common)
let headroom_negative_gm_tail_v = v(xdut.xcore.tail)
let headroom_buffer_sink_v = v(outp)
echo "headroom_input_tail_v = $&headroom_input_tail_v"
echo "headroom_negative_gm_tail_v = $&headroom_negative_gm_tail_v"
echo "headroom_buffer_sink_v = $&headroom_buffer_sink_v"
.endc

.end
