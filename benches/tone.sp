COSQEF tone bench

.include ../spice/cosqef.spice
.include harness.inc

* -50 dBm available at 2.44 GHz: 2 mV peak EMF into 50 Ohm
.param tone_f=2.44e9 tone_emf=2m
Vstim stim 0 dc 0 sin(0 {tone_emf} {tone_f})

.include trim.ctl

.control
setplot const
let tone_f = 2.44e9
let periods = 24
let settle = 20e-9
let window = periods/tone_f
let tone_step = 1/(tone_f*64)
let tone_stop = settle + window

* settle over five envelope time constants, then take 24 whole periods
save v(inp) v(inn) v(outp) v(outn)
tran $&tone_step $&tone_stop $&settle $&tran_max_step
linearize v(inp) v(inn) v(outp) v(outn)
let phase = 2*pi*tone_f*time
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let samples = length(time) - 1
let input_cos = mean(input[0,samples-1]*cos(phase[0,samples-1]))
let input_sin = mean(input[0,samples-1]*sin(phase[0,samples-1]))
let output_cos = mean(output[0,samples-1]*cos(phase[0,samples-1]))
let output_sin = mean(output[0,samples-1]*sin(phase[0,samples-1]))
let input_amplitude = 2*sqrt(input_cos^2 + input_sin^2)
let output_amplitude = 2*sqrt(output_cos^2 + output_sin^2)
let gain_db = 20*log10(output_amplitude/input_amplitude)
let input_mv = input_amplitude*1e3
let output_mv = output_amplitude*1e3
echo "tone_samples = $&samples"
echo "input_mv = $&input_mv"
echo "output_mv = $&output_mv"
echo "gain_db = $&gain_db"
.endc

.end
