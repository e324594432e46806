COSQEF ac bench

.include ../spice/cosqef.spice
.include harness.inc
Vstim stim 0 0
.include trim.ctl

.control
setplot const

* report the trimmed filter at the corner
let f0_mhz = corner_f0/1e6
let q_loaded = corner_q
let gain_db = corner_gain_db
echo "f_code = $&trim_f"
echo "q_code = $&trim_q"
echo "f0_mhz = $&f0_mhz"
echo "q_loaded = $&q_loaded"
echo "gain_db = $&gain_db"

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
