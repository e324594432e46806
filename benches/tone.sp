COSQEF tone bench

.include ../spice/cosqef.spice
.include harness.inc

* -50 dBm available at 2.44 GHz: 2 mV peak EMF into 50 Ohm
.param tone_f=2.44e9 tone_emf=2m
Vstim stim 0 dc 0 sin(0 {tone_emf} {tone_f})

* serial load timing, sck at 50 MHz
.param load_q=0 load_f=8
.param word={16*load_q + load_f}
.param sck_period=20n edge=100p
.param reset_fall=2n reset_rise=6n word_start=10n
.param shifted_time={word_start + 9*sck_period}
.param load_time={shifted_time + sck_period/4}
.csparam shifted_time={shifted_time}
.csparam load_time={load_time}
.func code_bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}

* control logic on the code pins
* It is left out of the trim, because Icarus runs once in a process and every
* trim step reloads the circuit.
.if (code_logic == 1)

* reset pulse, then nine sck pulses with sdi changing as sck falls
* rst_n starts high, because Verilator misses a reset that is low from time zero.
Vrst rst_n 0 pwl(0 {vdd} {reset_fall} {vdd} {reset_fall + edge} 0 {reset_rise} 0 {reset_rise + edge} {vdd})
Vsck sck 0 pulse(0 {vdd} {word_start + sck_period/2} {edge} {edge} {sck_period/2 - edge} {sck_period} 9)
Vsdi sdi 0 pwl(0 0 {word_start} 0
+ {word_start + edge} {vdd*code_bit(word, 8)} {word_start + sck_period} {vdd*code_bit(word, 8)}
+ {word_start + sck_period + edge} {vdd*code_bit(word, 7)} {word_start + 2*sck_period} {vdd*code_bit(word, 7)}
+ {word_start + 2*sck_period + edge} {vdd*code_bit(word, 6)} {word_start + 3*sck_period} {vdd*code_bit(word, 6)}
+ {word_start + 3*sck_period + edge} {vdd*code_bit(word, 5)} {word_start + 4*sck_period} {vdd*code_bit(word, 5)}
+ {word_start + 4*sck_period + edge} {vdd*code_bit(word, 4)} {word_start + 5*sck_period} {vdd*code_bit(word, 4)}
+ {word_start + 5*sck_period + edge} {vdd*code_bit(word, 3)} {word_start + 6*sck_period} {vdd*code_bit(word, 3)}
+ {word_start + 6*sck_period + edge} {vdd*code_bit(word, 2)} {word_start + 7*sck_period} {vdd*code_bit(word, 2)}
+ {word_start + 7*sck_period + edge} {vdd*code_bit(word, 1)} {word_start + 8*sck_period} {vdd*code_bit(word, 1)}
+ {word_start + 8*sck_period + edge} {vdd*code_bit(word, 0)} {shifted_time} {vdd*code_bit(word, 0)}
+ {shifted_time + edge} 0)

* load enable a quarter period after the last sck falls
Vsle sle 0 pwl(0 0 {load_time} 0 {load_time + edge} {vdd} {load_time + sck_period/2} {vdd} {load_time + sck_period/2 + edge} 0)

* cosqef_ctrl in Icarus between its bridges
* Every delay is set, because the bridges default to 1 ns. d_cosim starts its
* outputs at 0, but an output that turns unknown sits at mid-rail, where the
* pin check below stops the run.
aserial [sck sdi sle rst_n] [sck_d sdi_d sle_d rst_n_d] serial_bridge
actrl [sck_d sdi_d sle_d rst_n_d] [q4_d q3_d q2_d q1_d q0_d f3_d f2_d f1_d f0_d] ctrl
acodes [q4_d q3_d q2_d q1_d q0_d f3_d f2_d f1_d f0_d]
+ [q4_drive q3_drive q2_drive q1_drive q0_drive f3_drive f2_drive f1_drive f0_drive] code_bridge
.model serial_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosqef_ctrl_cosim.vvp"] delay=1p
.model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.endif

.include trim.ctl

.control
setplot const

* switch the pins from the trim's sources to the logic, with the trimmed word
alterparam code_logic = 1
alterparam load_q = $&trim_q
alterparam load_f = $&trim_f
reset

* place the window on whole periods after the load
* The Q DAC's tail settles with a time constant of about 17 ns at tt after a
* code step, four times the tank's envelope, so wait 100 ns or five envelope
* time constants, whichever is longer. The halves of the window are compared
* below to show that the gain no longer moves.
let tone_f = 2.44e9
let points = 64
let periods = 24
let envelope_tau = corner_q/(pi*corner_f0)
let settle = 100e-9
if 5*envelope_tau gt settle
  let settle = 5*envelope_tau
end
let start_periods = floor((load_time + settle)*tone_f) + 1
let tone_step = 1/(tone_f*points)
let tone_start = start_periods/tone_f
let tone_stop = (start_periods + periods)/tone_f
let window_first = start_periods*points
let window_last = window_first + periods*points - 1

save v(inp) v(inn) v(outp) v(outn) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(f0) v(f1) v(f2) v(f3)
tran $&tone_step $&tone_stop 0 $&tran_max_step
linearize

* check that the window is whole
let grid_error = abs((time[1] - time[0])/tone_step - 1)
let last_index = length(time) - 1
if last_index lt window_last or grid_error gt 1e-6
  echo "Error: the tone window of $&periods periods from sample $&window_first does not fit the $&last_index samples of the run"
  quit 1
end

* read the codes at the pins, just before the load and at the window's start
let read_index = vector(2)
let read_index[0] = floor(shifted_time/tone_step + 0.5)
let read_index[1] = window_first
let read_word = vector(2)*0
let reading = 0
while reading lt 2
  let index = read_index[reading]
  let supply = v(vdd)[index]
  let weight = 1
  foreach pin f0 f1 f2 f3 q0 q1 q2 q3 q4
    let pin_v = v($pin)[index]
    if pin_v gt 0.1*supply and pin_v lt 0.9*supply
      let read_ns = time[index]*1e9
      echo "Error: code pin $pin is at $&pin_v V at $&read_ns ns, between the rails"
      quit 1
    end
    let read_word[reading] = read_word[reading] + weight*(pin_v gt supply/2)
    let weight = 2*weight
  end
  let reading = reading + 1
end
let reset_q_code = floor(read_word[0]/16)
let reset_f_code = read_word[0] - 16*reset_q_code
let loaded_q_code = floor(read_word[1]/16)
let loaded_f_code = read_word[1] - 16*loaded_q_code
let reset_ns = time[read_index[0]]*1e9
let loaded_ns = time[read_index[1]]*1e9
let load_ns = load_time*1e9
echo "code pins at $&reset_ns ns, before the load at $&load_ns ns: q $&reset_q_code f $&reset_f_code"
echo "code pins at $&loaded_ns ns, at the window's start: q $&loaded_q_code f $&loaded_f_code"
echo "reset_q_code = $&reset_q_code"
echo "reset_f_code = $&reset_f_code"
echo "loaded_q_code = $&loaded_q_code"
echo "loaded_f_code = $&loaded_f_code"

* stop unless the logic reset and then loaded the trimmed codes
if reset_q_code ne 0 or reset_f_code ne 8
  echo "Error: the code pins read q $&reset_q_code f $&reset_f_code after the reset, not q 0 f 8"
  quit 1
end
if loaded_q_code ne trim_q or loaded_f_code ne trim_f
  echo "Error: the code pins read q $&loaded_q_code f $&loaded_f_code after the load, not the trimmed q $&trim_q f $&trim_f"
  quit 1
end

* gain of the tone over the window and over each half of it
let phase = 2*pi*tone_f*time
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let half = periods*points/2
let segment_first = vector(3)
let segment_last = vector(3)
let segment_first[0] = window_first
let segment_last[0] = window_last
let segment_first[1] = window_first
let segment_last[1] = window_first + half - 1
let segment_first[2] = window_first + half
let segment_last[2] = window_last
let input_amplitude = vector(3)*0
let output_amplitude = vector(3)*0
let segment = 0
while segment lt 3
  let first = segment_first[segment]
  let last = segment_last[segment]
  let input_cos = mean(input[first,last]*cos(phase[first,last]))
  let input_sin = mean(input[first,last]*sin(phase[first,last]))
  let output_cos = mean(output[first,last]*cos(phase[first,last]))
  let output_sin = mean(output[first,last]*sin(phase[first,last]))
  let input_amplitude[segment] = 2*sqrt(input_cos^2 + input_sin^2)
  let output_amplitude[segment] = 2*sqrt(output_cos^2 + output_sin^2)
  let segment = segment + 1
end
let segment_gain_db = 20*log10(output_amplitude/input_amplitude)
let gain_db = segment_gain_db[0]
let drift_db = segment_gain_db[2] - segment_gain_db[1]
let samples = window_last - window_first + 1
let input_mv = input_amplitude[0]*1e3
let output_mv = output_amplitude[0]*1e3
let window_start_ns = tone_start*1e9
let settle_ns = settle*1e9
echo "tone window: $&periods periods from $&window_start_ns ns, $&settle_ns ns after the load"
echo "tone_samples = $&samples"
echo "input_mv = $&input_mv"
echo "output_mv = $&output_mv"
echo "tone_drift_db = $&drift_db"

* stop if the gain still moves across the window
if abs(drift_db) gt 0.01
  echo "Error: the tone's gain moved by $&drift_db dB from the first half of the window to the second, so the filter had not settled"
  quit 1
end
echo "gain_db = $&gain_db"
.endc

.end
