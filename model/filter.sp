* COSQEF model bench: the whole filter, trimmed

* The model bench includes this after the corner's models and cells.

.include ../spice/cosqef.spice
.include ../benches/harness.inc
Vstim stim 0 0
.include ../benches/trim.ctl

.control
setplot const
echo "filter_codes $&trim_f $&trim_q"
echo "filter_peak $&corner_f0 $&corner_gain_db $&corner_q $&corner_sign"

* gate voltage per volt of source EMF at the peak
save v(inp) v(inn)
ac lin 1 $&corner_f0 $&corner_f0
let source_to_gates = mag(v(inp) - v(inn))
echo "filter_source_to_gates $&source_to_gates"
destroy all

* rejection at fixed offsets from the peak, for the adjacent-channel record
let offsets = vector(8)
let offsets[0] = -200e6
let offsets[1] = -100e6
let offsets[2] = -50e6
let offsets[3] = -20e6
let offsets[4] = 20e6
let offsets[5] = 50e6
let offsets[6] = 100e6
let offsets[7] = 200e6
let index = 0
while index lt 8
  let offset = offsets[index]
  let at = corner_f0 + offset
  save v(inp) v(inn) v(outp) v(outn)
  ac lin 1 $&at $&at
  let rejection = corner_gain_db - 20*log10(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
  echo "filter_rejection $&offset $&rejection"
  destroy all
  let index = index + 1
end
.endc
