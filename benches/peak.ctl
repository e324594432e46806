* COSQEF peak and band of the AC response

* The including control script sets the codes and the condition first, and then reads
* meas_f0, meas_q, meas_gain_db, meas_sign, meas_ok, meas_edge and zoom_count.

* Sweep the AC response, then zoom in on the peak until the -3 dB band
* holds at least 20 points, so that Q is within 1% after interpolation.
* Every result is cleared first, so a failed step leaves no stale value.
let meas_f0 = 0
let meas_q = 0
let meas_gain_db = 0
let meas_sign = 0
let meas_ok = 0
let meas_edge = 0
let zoom_start = 2e9
let zoom_stop = 3e9
let zoom_points = 101
let zoom_count = 0
let zoom_done = 0
while zoom_done eq 0
  let zoom_count = zoom_count + 1
  save v(inp) v(inn) v(outp) v(outn)
  ac lin $&zoom_points $&zoom_start $&zoom_stop
  let sweep_h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let sweep_m = mag(sweep_h)
  let sweep_f = real(frequency)
  let sweep_i = vector(length(sweep_m))
  let sweep_step = sweep_f[1] - sweep_f[0]
  let sweep_last = length(sweep_m) - 1
  let peak_i = vecmax(sweep_i*(sweep_m ge vecmax(sweep_m)))

  * A peak on the edge of the first sweep lies outside 2 to 3 GHz. A zoom
  * that shows the peak on its edge has missed it, so recentre and widen.
  if peak_i eq 0 or peak_i eq sweep_last
    if zoom_count eq 1
      let meas_edge = 1
      let zoom_done = 1
    else
      let zoom_span = 4*(zoom_stop - zoom_start)
      let zoom_start = sweep_f[peak_i] - zoom_span/2
      let zoom_stop = sweep_f[peak_i] + zoom_span/2
    end
  else

    * interpolate the peak by a parabola
    let y_left = sweep_m[peak_i - 1]
    let y_mid = sweep_m[peak_i]
    let y_right = sweep_m[peak_i + 1]
    let peak_shift = 0.5*(y_left - y_right)/(y_left - 2*y_mid + y_right)
    let peak_f = sweep_f[peak_i] + peak_shift*sweep_step
    let peak_m = y_mid - 0.25*(y_left - y_right)*peak_shift
    let level = peak_m/sqrt(2)

    * interpolate both -3 dB points
    let below = sweep_m lt level
    let low_count = length(sweep_m)*mean(below*(sweep_i lt peak_i))
    let high_count = length(sweep_m)*mean(below*(sweep_i gt peak_i))
    if low_count gt 0.5 and high_count gt 0.5
      let low_j = vecmax(sweep_i*below*(sweep_i lt peak_i))
      let high_j = vecmin(sweep_i + 1e6*(1 - below*(sweep_i gt peak_i)))
      let f_low = sweep_f[low_j] + (level - sweep_m[low_j])/(sweep_m[low_j + 1] - sweep_m[low_j])*sweep_step
      let f_high = sweep_f[high_j - 1] + (sweep_m[high_j - 1] - level)/(sweep_m[high_j - 1] - sweep_m[high_j])*sweep_step
      let band = f_high - f_low
      if band ge 20*sweep_step
        let meas_f0 = peak_f
        let meas_q = peak_f/band
        let meas_gain_db = 20*log10(peak_m)
        let meas_sign = 2*(real(sweep_h[peak_i]) gt 0) - 1
        let meas_ok = 1
        let zoom_done = 1
      else

        * A peak much sharper than the step can give a band below two
        * steps, or a negative one. Zoom to two steps each side of it then.
        let zoom_half = 1.5*band
        if zoom_half lt 2*sweep_step
          let zoom_half = 2*sweep_step
        end
        let zoom_start = peak_f - zoom_half
        let zoom_stop = peak_f + zoom_half
        let zoom_points = 81
      end
    else
      if zoom_count eq 1
        let zoom_done = 1
      else
        let zoom_span = 4*(zoom_stop - zoom_start)
        let zoom_start = peak_f - zoom_span/2
        let zoom_stop = peak_f + zoom_span/2
      end
    end
  end
  if zoom_count ge 6
    let zoom_done = 1
  end
  destroy all
end
