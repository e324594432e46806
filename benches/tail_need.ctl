* COSQEF negative-gm tail search

* The including deck sets trim_f, need_target, need_top and need_steps in the const
* plot, and its netlist feeds the pair's tail from the ideal source of need_tail with
* the Q DAC's switches moved off it.

.control
setplot const
let need_tank = 0

* Tanks: 0 at Q 6, 1 at Q 7.8, 2 at Q 9
while need_tank lt 3
  let tank_q6 = need_tank eq 0
  let tank_q9 = need_tank eq 2
  let need_low = 0
  let need_high = need_top
  let need_low_q = 0
  let need_high_q = 0
  let need_high_ok = 0
  let need_sign0 = 0
  let need_point = 0

  * Point 0 is the bottom of the range and point 1 its top, which must
  * bracket the target. Bisection follows, and a point counts as below the
  * target only with a clean peak of point 0's sign and a loaded Q under it.
  while need_point lt need_steps + 2
    let need_tail_a = (need_low + need_high)/2
    if need_point eq 0
      let need_tail_a = need_low
    end
    if need_point eq 1
      let need_tail_a = need_high
    end

    * set the tail, the codes and the tank, then the trim condition
    alterparam need_tail = $&need_tail_a
    alterparam fcode = $&trim_f
    alterparam qcode = 0
    alterparam ind_q6 = $&tank_q6
    alterparam ind_q9 = $&tank_q9
    reset
    option temp=27
    alter vsup dc=1.2

    * measure the peak and its band
.include peak.ctl

    * report the point
    let step_f0_mhz = floor(meas_f0/1e4 + 0.5)/100
    echo "need step: tank $&need_tank tail $&need_tail_a f0_mhz $&step_f0_mhz q_loaded $&meas_q sign $&meas_sign ok $&meas_ok sweeps $&zoom_count"

    * classify the point
    if need_point eq 0
      if meas_ok eq 0
        echo "Error: tail search found no AC peak with the tail off, tank $&need_tank"
        quit 1
      end
      if meas_q ge need_target
        echo "Error: tail search reads loaded Q $&meas_q with the tail off, tank $&need_tank"
        quit 1
      end
      let need_sign0 = meas_sign
      let need_low_q = meas_q
    else
      let need_below = meas_ok*(meas_sign eq need_sign0)*(meas_q lt need_target)
      if need_below gt 0.5
        if need_point eq 1
          echo "Error: tail search reads loaded Q $&meas_q at the top of its range, tank $&need_tank"
          quit 1
        end
        let need_low = need_tail_a
        let need_low_q = meas_q
      else
        let need_high = need_tail_a
        let need_high_q = meas_q
        let need_high_ok = meas_ok*(meas_sign eq need_sign0)
      end
    end
    let need_point = need_point + 1
  end

  echo "need bracket: tank $&need_tank low $&need_low q_low $&need_low_q high $&need_high q_high $&need_high_q clean $&need_high_ok"
  let need_tank = need_tank + 1
end
.endc
