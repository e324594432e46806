COSQEF core tank balance bench

* supply and PTAT reference current, as in the filter's harness
vsup vdd 0 dc {vdd}

* code bits at 0 or vdd, driven straight onto the pins
.include code_bits.inc

* Two copies of the core, each with one tank node held at AC ground, give the
* capacitance of either tank node alone. Chokes hold the tank at the supply as the
* inductor's centre tap does, and the input gates, biased inside, are grounded for AC.
Lpa vdd tankpa 1u
Lna vdd tankna 1u
Cna tankna 0 1n
Cinpa inpa 0 20p
Cinna inna 0 20p
Xcorea vdd 0 inpa inna tankpa tankna irefa nbiasa q0_drive q1_drive q2_drive q3_drive q4_drive f0_drive f1_drive f2_drive f3_drive cosqef_core
Birefa vdd irefa i = 50u*(temper + 273.15)/300.15

Lpb vdd tankpb 1u
Lnb vdd tanknb 1u
Cpb tankpb 0 1n
Cinpb inpb 0 20p
Cinnb innb 0 20p
Xcoreb vdd 0 inpb innb tankpb tanknb irefb nbiasb q0_drive q1_drive q2_drive q3_drive q4_drive f0_drive f1_drive f2_drive f3_drive cosqef_core
Birefb vdd irefb i = 50u*(temper + 273.15)/300.15

* 1 A of test current into the free tank node of each copy
Ia 0 tankpa dc 0 ac 1
Ib 0 tanknb dc 0 ac 1

.control
ac lin 1 2.44e9 2.44e9
let cp = imag(1/v(tankpa))/(2*pi*2.44e9)*1e12
let cn = imag(1/v(tanknb))/(2*pi*2.44e9)*1e12
let imbalance = 100*(cp - cn)/(0.5*(cp + cn))
echo "tankp_cap_pf = $&cp"
echo "tankn_cap_pf = $&cn"
echo "imbalance_pct = $&imbalance"
.endc

.end
