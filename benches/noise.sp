COSQEF noise bench

.include ../spice/cosqef.spice
.include harness.inc
Vstim stim 0 0
.include trim.ctl

.control
setplot const
let noise_f = corner_f0

* noise at the trimmed peak, referred to the source EMF
save v(outp) v(outn) v(temp_sense)
op
let circuit_kelvin = v(temp_sense) + 273.15
set kelvin = "$&circuit_kelvin"
save all
noise v(outp,outn) vsrc lin 1 $&noise_f $&noise_f
let input_density = inoise_spectrum^2

* The source resistor sits at the circuit's temperature, so its own noise is
* replaced by that of 290 K before the noise figure is formed.
let boltzmann = 1.380649e-23
let source_now = 4*boltzmann*$kelvin*50
let source_290 = 4*boltzmann*290*50
let noise_factor = 1 + (input_density - source_now)/source_290
let nf_db = 10*log10(noise_factor)
let noise_f_mhz = noise_f/1e6
let input_nv = sqrt(input_density)*1e9
echo "noise_f_mhz = $&noise_f_mhz"
echo "circuit_kelvin = $kelvin"
echo "input_noise_nv = $&input_nv"
echo "nf_db = $&nf_db"
.endc

.end
