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

* loaded Q step from the trimmed code to either neighbour, in percent
let step_up = 0
let step_down = 0
if trim_q lt 31
  let code_up = trim_q + 1
  if reach_stable[code_up] eq 0
    echo "Error: reach found q code $&code_up, next to the trimmed code, unstable"
    quit 1
  end
  let step_up = reach_q[code_up] - reach_q[trim_q]
end
if trim_q gt 0
  let code_down = trim_q - 1
  let step_down = reach_q[trim_q] - reach_q[code_down]
end
let q_step_pct = 100*step_up/reach_q[trim_q]
if step_down gt step_up
  let q_step_pct = 100*step_down/reach_q[trim_q]
end
echo "q_step_pct = $&q_step_pct"
echo "code_max = $&code_max"
echo "code_max_tank6 = $&code_max_tank6"
echo "q_min = $&q_min"
echo "q_max = $&q_max"
echo "q_max_tank6 = $&q_max_tank6"

* loaded Q at q code 0 with the tank at Q 9
* A tank that already oscillates at q code 0 has no floor, so it reads 1000.
let q_floor_tank9 = floor_q_tank9
if floor_stable_tank9 eq 0
  echo "reach: q code 0 oscillates with the tank at Q 9"
  let q_floor_tank9 = 1000
end
echo "q_floor_tank9 = $&q_floor_tank9"
.endc

.end
