COSQEF stability bench

.include ../spice/cosqef.spice
.include harness.inc

* kick the tank with half a period at 2.44 GHz, about 2 mV of ringing at the outputs
Vstim stim 0 pulse(0 3m 100p 20p 20p 165p)

.include trim.ctl

.control
setplot const

* set up the envelope fit
* Each window holds two periods, so its peak-to-peak value follows the
* envelope whatever the outputs' offset. The fit skips windows above 100 mV,
* where the negative-gm pair compresses, and below 20 uV, near the
* simulator's resolution.
let fit_start = 3e-9
let kick_end = 0.4e-9
let window = 2/corner_f0
let span_first = 40e-9
let span_cap = 250e-9
let span_step = 20e-9
let efold_target = 3
let envelope_limit = 0.1
let envelope_floor = 20e-6
let window_index = vector(400)
let window_time = vector(400)*0
let window_pp = vector(400)*0
let run_stop = fit_start + span_cap + 2*window

* start the search, one entry per q code and one for the code beyond the top
let code_index = vector(33)
let code_rate = vector(33)*0
let code_judged = vector(33)*0
let search_low = trim_q
let search_high = 32
let search_code = trim_q
let search_done = 0
let first_growing = 32
let step_count = 0
let rate = 0
let grows = 0
let efolds = 0
let fit_span = 0
let judged_by = 0

while search_done eq 0
  let step_count = step_count + 1

  * interpolate the rate at this code from the codes judged over three e-folds
  let below = code_judged*(code_index lt search_code)
  let above = code_judged*(code_index gt search_code)
  let near_low = vecmax((code_index + 1)*below) - 1
  let near_high = vecmin(code_index + 1000*(1 - above))
  let basis = 0
  if near_low ge 0 and near_high le 32
    let basis_a = near_low
    let basis_b = near_high
    let basis = 1
  else
    if near_low ge 0
      let below = below*(code_index lt near_low)
      let second_low = vecmax((code_index + 1)*below) - 1
      if second_low ge 0
        let basis_a = second_low
        let basis_b = near_low
        let basis = 1
      end
    end
    if near_high le 32
      let above = above*(code_index gt near_high)
      let second_high = vecmin(code_index + 1000*(1 - above))
      if second_high le 32
        let basis_a = near_high
        let basis_b = second_high
        let basis = 1
      end
    end
  end
  let rate_basis = 0
  if basis eq 1
    let rate_basis = code_rate[basis_a] + (code_rate[basis_b] - code_rate[basis_a])*(search_code - basis_a)/(basis_b - basis_a)
  end

  * look first after three e-folds of the expected rate, or after 40 ns
  let span_check = span_first
  if search_code eq trim_q
    let span_check = 3.3*corner_q/(pi*corner_f0)
  end
  if basis eq 1 and abs(rate_basis) gt 3.3/span_first
    let span_check = 3.3/abs(rate_basis)
  end
  if span_check gt span_cap
    let span_check = span_cap
  end
  if span_check lt 8*window
    let span_check = 8*window
  end

  * kick the filter at the corner, trapezoidal so that the tank is not damped
  * The run pauses at each look (stop, then resume), so that a longer look
  * goes on with the same transient.
  alterparam fcode = $&trim_f
  alterparam qcode = $&search_code
  alterparam ind_q6 = 0
  reset
  option method=trap
  save v(outp) v(outn)
  let window_count = 0
  let window_pp = window_pp*0
  let step_done = 0
  let check_time = fit_start + span_check
  delete all
  stop when time gt $&check_time
  tran 1p $&run_stop 0 $&tran_max_step

  while step_done eq 0
    * The stop time is passed to ngspice rounded to six digits.
    let time_reached = time[length(time) - 1]
    if time_reached lt check_time - 1e-11
      echo "Error: stability transient at q code $&search_code stopped at $&time_reached s, before $&check_time s"
      quit 1
    end
    let ringing = v(outp) - v(outn)

    * measure the ring just after the kick once per code
    if window_count eq 0
      let kick_begin = kick_end
      let kick_stop = kick_end + window
      let kick_pp = -1
      meas tran kick_pp pp ringing from=$&kick_begin to=$&kick_stop
      if kick_pp le 0
        echo "Error: stability kick at q code $&search_code left no ring from $&kick_begin s to $&kick_stop s"
        quit 1
      end
      let kick_time = kick_end + window/2
    end

    * measure every window that the run has passed
    let window_end = fit_start + (window_count + 1)*window
    while window_end le time_reached
      if window_count ge 400
        echo "Error: stability fit at q code $&search_code ran out of windows"
        quit 1
      end
      let window_begin = window_end - window
      let envelope_pp = -1
      meas tran envelope_pp pp ringing from=$&window_begin to=$&window_end
      if envelope_pp le 0
        echo "Error: stability envelope at q code $&search_code found nothing from $&window_begin s to $&window_end s"
        quit 1
      end
      let window_time[window_count] = window_begin + window/2
      let window_pp[window_count] = envelope_pp
      let window_count = window_count + 1
      let window_end = window_end + window
    end

    * fit ln(peak-to-peak) over the windows inside the envelope's range
    let measured = window_index lt window_count
    let outside = measured*((window_pp gt envelope_limit) + (window_pp lt envelope_floor))
    let first_outside = vecmin(window_index + 1000*(1 - outside))
    let fit_count = window_count
    let at_floor = 0
    if first_outside lt window_count
      let fit_count = first_outside
      let at_floor = window_pp[first_outside] lt envelope_floor
    end

    * A ring that drops from the kick to the floor within a few windows has
    * decayed, so it needs only two windows, or none, to give its rate.
    let fit_least = 4 - 2*at_floor
    if fit_count lt fit_least and at_floor eq 0
      let first_pp = window_pp[0]
      echo "Error: stability envelope at q code $&search_code leaves 20 uV to 100 mV within $&fit_count windows (first window $&first_pp V)"
      quit 1
    end
    if fit_count lt fit_least
      let window_pp[1] = window_pp[0]
      let window_time[1] = window_time[0]
      let window_pp[0] = kick_pp
      let window_time[0] = kick_time
      let fit_count = 2
    end
    let fit = window_index lt fit_count
    let fit_log = fit*ln(window_pp + (1 - fit))
    let time_mean = mean(fit*window_time)*400/fit_count
    let log_mean = mean(fit_log)*400/fit_count
    let time_spread = fit*(window_time - time_mean)
    let rate = mean(time_spread*(fit_log - log_mean))/mean(time_spread*time_spread)
    let fit_span = window_time[fit_count - 1] - window_time[0]
    let efolds = abs(rate)*fit_span
    let grows = rate gt 0

    * judge over three e-folds, else by the rates of the judged codes
    * After 40 ns a slow code is settled when its rate has the sign that the
    * judged codes give at this code. Otherwise the look grows to 250 ns.
    let judged_by = 0
    if efolds ge efold_target
      let judged_by = 1
      set judgement = "three e-folds"
      let code_judged[search_code] = 1
    else
      if basis eq 1 and (rate_basis gt 0) eq grows and check_time - fit_start ge 0.99*span_first
        let judged_by = 2
        set judgement = "confirmed by the judged codes"
      else
        if first_outside lt window_count
          if at_floor gt 0
            let floor_efolds = ln(kick_pp/envelope_floor)
            if floor_efolds le 2 or rate ge 0
              echo "Error: stability envelope at q code $&search_code fell below 20 uV with only $&efolds e-folds fitted and $&floor_efolds e-folds from the kick"
              quit 1
            end
            let judged_by = 5
            set judgement = "fell to the floor"
            let code_judged[search_code] = 1
          else
            let judged_by = 3
            set judgement = "reached 100 mV"
            let grows = 1
          end
        else
          * At the cap an unconfirmed decay counts as growth, the cautious side.
          if check_time ge fit_start + span_cap - window
            let judged_by = 4
            set judgement = "unconfirmed at the cap"
            let grows = 1
          end
        end
      end
    end

    if judged_by eq 0
      let check_time = fit_start + fit_span + span_step
      if abs(rate) gt 3.3/span_cap and fit_start + 3.3/abs(rate) gt check_time
        let check_time = fit_start + 3.3/abs(rate)
      end
      if check_time gt fit_start + span_cap
        let check_time = fit_start + span_cap
      end
      delete all
      stop when time gt $&check_time
      resume
    else
      let step_done = 1
    end
  end
  let code_rate[search_code] = rate

  * report the step
  let rate_per_us = floor(rate/1e4 + 0.5)/100
  let basis_per_us = floor(rate_basis/1e4 + 0.5)/100
  let efolds_shown = floor(efolds*100 + 0.5)/100
  let span_ns = floor(fit_span*1e10 + 0.5)/10
  set verdict = decays
  if grows eq 1
    set verdict = grows
  end
  echo "stability step $&step_count: q code $&search_code, envelope rate $&rate_per_us per us over $&span_ns ns ($&efolds_shown e-folds), rate from judged codes $&basis_per_us per us (basis $&basis), $verdict ($judgement)"
  destroy all

  * bisect above the trimmed code
  if search_code eq trim_q
    if grows eq 1
      let first_growing = trim_q
      let search_done = 1
    end
  else
    if grows eq 1
      let search_high = search_code
    else
      let search_low = search_code
    end
  end
  if search_done eq 0
    if search_high - search_low le 1
      let first_growing = search_high
      let search_done = 1
    else
      let search_code = floor((search_low + search_high)/2)
    end
  end
end

let margin_codes = first_growing - trim_q
if first_growing eq trim_q
  echo "the trimmed q code $&trim_q grows at this corner"
end
if first_growing eq 32
  echo "no q code up to 31 grows at this corner"
end

* the trimmed filter at the corner, for the spread over mismatch samples
let f0_mhz = corner_f0/1e6
let q_loaded = corner_q*corner_sign
let gain_db = corner_gain_db
echo "f0_mhz = $&f0_mhz"
echo "q_loaded = $&q_loaded"
echo "gain_db = $&gain_db"
echo "first_growing_code = $&first_growing"
echo "margin_codes = $&margin_codes"
.endc

.end
