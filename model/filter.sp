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
.endc
