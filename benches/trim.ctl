* COSQEF trim search

.control

* Keep the search state in the const plot, which outlives every analysis.
* Compare with gt, lt, ge, le, eq and ne only, because ngspice reads < and >
* as redirections.
setplot const
let trim_target = 2440e6
let trim_q_target = 30
let trim_f = 8
let trim_q = 0
let trim_phase = 1
let trim_reach = 0
if $?reach_walk
  let trim_reach = 1
end

let code_f = 8
let code_q = 0
let code_tank = 0
let search_low = -1
let search_high = 16
let search_f0 = vector(16)*0
let search_q = vector(16)*0
let walk_code = 0
let walk_sign0 = 0
let walk_best = 0
let walk_best_error = 1e9
let walk_last_q = 0
let reach_code = 0
let reach_sign0 = 0
let reach_q = vector(64)*0
let reach_stable = vector(64)*0
let floor_q_tank9 = 0
let floor_stable_tank9 = 0

let corner_f0 = 0
let corner_q = 0
let corner_gain_db = 0
let corner_sign = 0
let trim_f0 = 0
let trim_f_exact = 0
let trim_q_loaded = 0

* Phases: 1 f search, 2 q walk, 3 f search again, 4 Q at every code for the
* reach bench, 5 the trimmed filter at the corner, 6 done. In phase 4 the tank
* runs at its own Q (code_tank 0), at Q 6 (1), then at Q 9 for q code 0 alone (2).
while trim_phase lt 6

  * choose the codes of this step
  if trim_phase eq 1 or trim_phase eq 3
    let code_f = floor((search_low + search_high)/2)
    let code_q = trim_q
  end
  if trim_phase eq 2
    let code_f = trim_f
    let code_q = walk_code
  end
  if trim_phase eq 4
    let code_f = trim_f
    let code_q = reach_code
  end
  if trim_phase eq 5
    let code_f = trim_f
    let code_q = trim_q
    let code_tank = 0
  end

  * set the codes, then the trim condition
  alterparam fcode = $&code_f
  alterparam qcode = $&code_q
  let tank_q6 = code_tank eq 1
  let tank_q9 = code_tank eq 2
  alterparam ind_q6 = $&tank_q6
  alterparam ind_q9 = $&tank_q9
  reset
  if trim_phase lt 5
    option temp=27
    alter vsup dc=1.2
  end

  * measure the peak and its band
.include peak.ctl

  * report the step
  let step_f0_mhz = floor(meas_f0/1e4 + 0.5)/100
  let step_q = floor(meas_q*100 + 0.5)/100
  echo "trim step: phase $&trim_phase f $&code_f q $&code_q tank $&code_tank f0_mhz $&step_f0_mhz q_loaded $&step_q sign $&meas_sign ok $&meas_ok edge $&meas_edge sweeps $&zoom_count"

  * stop on a failed measure
  if meas_ok eq 0
    if meas_edge gt 0
      echo "Error: trim found no AC peak between 2 and 3 GHz, the response being largest at the sweep's edge, at f code $&code_f, q code $&code_q (phase $&trim_phase)"
    else
      echo "Error: trim found no AC peak with both -3 dB points after $&zoom_count sweeps at f code $&code_f, q code $&code_q (phase $&trim_phase)"
    end
    quit 1
  end

  * f search: bisect, then keep the nearer of the two bracketing codes
  if trim_phase eq 1 or trim_phase eq 3
    let search_f0[code_f] = meas_f0
    let search_q[code_f] = meas_q
    if meas_f0 ge trim_target
      let search_low = code_f
    else
      let search_high = code_f
    end
    if search_high - search_low le 1
      if search_low lt 0
        let step_f0_mhz = search_f0[0]/1e6
        echo "Error: trim f search ran off the code range: f0 at f code 0 is $&step_f0_mhz MHz, below the target"
        quit 1
      end
      if search_high gt 15
        let step_f0_mhz = search_f0[15]/1e6
        echo "Error: trim f search ran off the code range: f0 at f code 15 is $&step_f0_mhz MHz, above the target"
        quit 1
      end
      if search_f0[search_low] - trim_target le trim_target - search_f0[search_high]
        let trim_f = search_low
      else
        let trim_f = search_high
      end
      let trim_f_exact = search_low + (search_f0[search_low] - trim_target)/(search_f0[search_low] - search_f0[search_high])
      let low_mhz = search_f0[search_low]/1e6
      let high_mhz = search_f0[search_high]/1e6
      echo "trim f search: f code $&search_low at $&low_mhz MHz and f code $&search_high at $&high_mhz MHz bracket the target, keeping f code $&trim_f"
      let search_low = -1
      let search_high = 16
      if trim_phase eq 1
        let trim_phase = 2
      else
        let trim_f0 = search_f0[trim_f]
        let trim_q_loaded = search_q[trim_f]
        let trim_phase = 5 - trim_reach
      end
    end

  else

    * q walk: accept a code only while its sign matches q code 0's
    if trim_phase eq 2
      if walk_code eq 0
        let walk_sign0 = meas_sign
      end
      if meas_sign ne walk_sign0
        let trim_q = walk_best
        let trim_phase = 3
      else

        * Q must rise with the code while the sign holds. A falling Q means
        * that q code 0 already oscillates or that the DAC is not monotonic.
        if walk_code gt 0 and meas_q le walk_last_q
          let last_q = floor(walk_last_q*100 + 0.5)/100
          let previous_code = walk_code - 1
          echo "Error: trim q walk saw loaded Q fall from $&last_q at q code $&previous_code to $&step_q at q code $&walk_code with the sign unchanged"
          quit 1
        end
        let walk_last_q = meas_q
        if abs(meas_q - trim_q_target) lt walk_best_error
          let walk_best = walk_code
          let walk_best_error = abs(meas_q - trim_q_target)
        end

        * Once Q has passed the target every later accepted code lies
        * farther from it, since Q rises with the code. Walk to q code 1 at
        * least, to see that rise before trusting q code 0's sign.
        if meas_q ge trim_q_target and walk_code gt 0
          let trim_q = walk_best
          let trim_phase = 3
        else
          if walk_code ge 31
            echo "Error: trim q walk ran off the code range: loaded Q at q code 31 is $&step_q, below the target"
            quit 1
          end
          let walk_code = walk_code + 1
        end
      end

    else

      * reach: loaded Q at every code of both tanks, stable by the sign test,
      * then q code 0 with the tank at Q 9
      if trim_phase eq 4
        if code_tank eq 2
          let floor_q_tank9 = meas_q
          let floor_stable_tank9 = meas_sign eq reach_sign0
          let trim_phase = 5
        else
          if reach_code eq 0
            let reach_sign0 = meas_sign
          end
          let reach_index = 32*code_tank + reach_code
          let reach_q[reach_index] = meas_q
          let reach_stable[reach_index] = meas_sign eq reach_sign0
          if meas_sign ne reach_sign0 or reach_code ge 31
            let reach_code = 0
            let code_tank = code_tank + 1
          else
            let reach_code = reach_code + 1
          end
        end

      else

        * the trimmed filter at the corner's supply and temperature
        let corner_f0 = meas_f0
        let corner_q = meas_q
        let corner_gain_db = meas_gain_db
        let corner_sign = meas_sign*walk_sign0
        let trim_phase = 6
      end
    end
  end
end

print trim_f trim_q

.endc
