* COSQEF model parameter blocks

* The model bench includes this after the corner's models and cells, with the
* trimmed codes in the vectors trim_f and trim_q.

.param gate_ac=0 tank_ac=0 outer_ac=0 tank_amplitude=0 carrier=2.44e9 ind_q6=0 ind_q9=0
.include ../spice/cosqef.spice
.include ../benches/code_bits.inc

* supply and PTAT reference current, as in the filter's harness
vsup vdd 0 dc {vdd}
Biref vdd iref i = 50u*(temper + 273.15)/300.15
Birefb vdd irefb i = 50u*(temper + 273.15)/300.15

* core under test, gates held at AC ground through 1 uF or driven through it
Vgp gate_drive_p 0 dc 0 ac {gate_ac/2}
Vgn gate_drive_n 0 dc 0 ac {-gate_ac/2}
Cgp gate_drive_p inp 1u
Cgn gate_drive_n inn 1u
Vtp tankp vdd dc 0 ac {tank_ac/2} sin(0 {tank_amplitude/2} {carrier})
Vtn tankn vdd dc 0 ac {-tank_ac/2} sin(0 {-tank_amplitude/2} {carrier})
Xcore vdd 0 inp inn tankp tankn iref nbias q0_drive q1_drive q2_drive q3_drive q4_drive
+ f0_drive f1_drive f2_drive f3_drive cosqef_core

* spiral, buffer and wiring, biased from a second core whose tank sits at the supply
Cgpb inpb 0 20p
Cgnb innb 0 20p
Xbias vdd 0 inpb innb vdd vdd irefb nbiasb q0_drive q1_drive q2_drive q3_drive q4_drive
+ f0_drive f1_drive f2_drive f3_drive cosqef_core
Vop outer_p vdd dc 0 ac {outer_ac/2}
Von outer_n vdd dc 0 ac {-outer_ac/2}
Xouter vdd 0 outer_p outer_n nbiasb outp outn cosqef_outer

* mixer switching quad as the buffer's load
.include ../benches/mixer_quad.inc

.control
setplot const
let carrier = 2.44e9
let outer_span = 0.02

* core admittance at every f code with q = 0
alterparam tank_ac = 1
let code = 0
while code lt 16
  alterparam fcode = $&code
  alterparam qcode = 0
  reset
  save i(vtp) i(vtn)
  ac lin 1 $&carrier $&carrier
  let y = -(i(vtp) - i(vtn))/2
  let y_g = real(y)
  let y_b = imag(y)
  echo "core_f $&code $&y_g $&y_b"
  destroy all
  let code = code + 1
end

* core admittance at every q code with the trimmed f code
let code = 0
while code lt 32
  alterparam fcode = $&trim_f
  alterparam qcode = $&code
  reset
  save i(vtp) i(vtn)
  ac lin 1 $&carrier $&carrier
  let y = -(i(vtp) - i(vtn))/2
  let y_g = real(y)
  let y_b = imag(y)
  echo "core_q $&code $&y_g $&y_b"
  destroy all
  let code = code + 1
end

* short-circuit transconductance at the trimmed codes
alterparam tank_ac = 0
alterparam gate_ac = 1
alterparam qcode = $&trim_q
reset
save i(vtp) i(vtn) v(inp) v(inn)
ac lin 1 $&carrier $&carrier
let y = -(i(vtp) - i(vtn))/2/(v(inp) - v(inn))
let y_g = real(y)
let y_b = imag(y)
echo "core_gm $&y_g $&y_b"
destroy all

* outer admittance either side of the carrier, and the buffer's gain at it
alterparam gate_ac = 0
alterparam outer_ac = 1
reset
save i(vop) i(von) v(outp) v(outn)
let outer_low = carrier*(1 - outer_span)
let outer_high = carrier*(1 + outer_span)
ac lin 3 $&outer_low $&outer_high
let y = -(i(vop) - i(von))/2
let buffer = v(outp) - v(outn)
let index = 0
while index lt 3
  let y_f = real(frequency[index])
  let y_g = real(y[index])
  let y_b = imag(y[index])
  echo "outer_y $&y_f $&y_g $&y_b"
  let index = index + 1
end
let buffer_re = real(buffer[1])
let buffer_im = imag(buffer[1])
echo "buffer $&buffer_re $&buffer_im"
destroy all

* describing-function conductance of the core against tank amplitude
* Each tone runs eight periods to settle and five to measure, at 4 ps at most.
alterparam outer_ac = 0
option method=trap
let period = 1/carrier
let tran_stop = 13*period
let window_start = 8*period
let amplitude_list = vector(13)*0.05
let amplitude_list[0] = 0.01
let index = 0
while index lt 13
  let amplitude = amplitude_list[index]
  alterparam tank_amplitude = $&amplitude
  reset
  save i(vtp) i(vtn)
  tran 1p $&tran_stop 0 4p
  linearize i(vtp) i(vtn)
  let phase = 2*pi*carrier*time
  let inside = time ge window_start
  let share = mean(inside)
  let current = -(i(vtp) - i(vtn))/2
  let current_sin = 2*mean(current*sin(phase)*inside)/share
  let current_cos = 2*mean(current*cos(phase)*inside)/share
  let conductance = current_sin/amplitude
  echo "compression $&amplitude $&conductance $&current_cos"
  destroy all
  let index = index + 1
end
.endc
