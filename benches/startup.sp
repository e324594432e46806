COSQEF startup bench

.include ../spice/cosqef.spice
.include harness.inc

* kick through the source once the supply has settled
.param kick_time=300n
Vstim stim 0 dc 0 pulse(0 20m {kick_time} 20p 20p 100p 1)

.include trim.ctl

.control
setplot const

* f0 from AC at the reset frequency code, trimmed Q code
let reset_f = 8
alterparam fcode = $&reset_f
alterparam qcode = $&trim_q
reset
save v(outp) v(outn)
ac lin 1001 2.2e9 2.8e9
let response = mag((v(outp) - v(outn)))
meas ac ac_f0 max_at response from=2.2e9 to=2.8e9
set ac_f0 = "$&ac_f0"

* power up from zero at f = 8 with a 100 ns ramp, then ring the tank
alterparam supply_ramp = 100n
reset
save v(outp) v(outn) v(xdut.xcore.xbank_sp3)
tran 4p 315n 0 $&tran_max_step
let ring = v(outp) - v(outn)
let node_p = v(xdut.xcore.xbank_sp3)
meas tran msb_node_v find node_p at=299n
meas tran ring_first when ring=0 rise=2 from=301n
meas tran ring_last when ring=0 rise=12 from=301n
let ring_f0 = 10/(ring_last - ring_first)
let ring_f0_mhz = ring_f0/1e6
let ac_f0_mhz = $ac_f0/1e6
let f0_error_mhz = abs(ring_f0 - $ac_f0)/1e6
let msb_node_mv = msb_node_v*1e3
echo "msb_node_mv = $&msb_node_mv"
echo "ac_f0_mhz = $&ac_f0_mhz"
echo "ring_f0_mhz = $&ring_f0_mhz"
echo "f0_error_mhz = $&f0_error_mhz"
.endc

.end
