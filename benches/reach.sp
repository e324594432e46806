COSQEF reach bench

.include ../spice/cosqef.spice
.include harness.inc
Vstim stim 0 0

.control
set reach_walk
.endc

.include trim.ctl

.control
setplot const

* highest stable Q of each tank, and Q at code 0
let q_min = reach_q[0]
let stable_nominal = reach_stable[0,31]
let stable_tank6 = reach_stable[32,63]
let q_max = vecmax(reach_q[0,31]*stable_nominal)
let q_max_tank6 = vecmax(reach_q[32,63]*stable_tank6)
let code_max = vecmax(vector(32)*stable_nominal)
let code_max_tank6 = vecmax(vector(32)*stable_tank6)
echo "code_max = $&code_max"
echo "code_max_tank6 = $&code_max_tank6"
echo "q_min = $&q_min"
echo "q_max = $&q_max"
echo "q_max_tank6 = $&q_max_tank6"
.endc

.end
