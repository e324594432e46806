COSQEF core tank balance bench

* supply and PTAT reference current, as in the filter's harness
.param qcode=0 fcode=8
vsup vdd 0 dc {vdd}

* code bits at 0 or vdd
Eq0 q0 0 vdd 0 {qcode - 2*floor(qcode/2)}
Eq1 q1 0 vdd 0 {floor(qcode/2) - 2*floor(qcode/4)}
Eq2 q2 0 vdd 0 {floor(qcode/4) - 2*floor(qcode/8)}
Eq3 q3 0 vdd 0 {floor(qcode/8) - 2*floor(qcode/16)}
Eq4 q4 0 vdd 0 {floor(qcode/16) - 2*floor(qcode/32)}
Ef0 f0 0 vdd 0 {fcode - 2*floor(fcode/2)}
Ef1 f1 0 vdd 0 {floor(fcode/2) - 2*floor(fcode/4)}
Ef2 f2 0 vdd 0 {floor(fcode/4) - 2*floor(fcode/8)}
Ef3 f3 0 vdd 0 {floor(fcode/8) - 2*floor(fcode/16)}

* Two copies of the core, each with one tank node held at AC ground, give the
* capacitance of either tank node alone. Chokes hold the tank at the supply as the
* inductor's centre tap does, and the input gates, biased inside, are grounded for AC.
Lpa vdd tankpa 1u
Lna vdd tankna 1u
Cna tankna 0 1n
Cinpa inpa 0 20p
Cinna inna 0 20p
Xcorea vdd 0 inpa inna tankpa tankna irefa nbiasa q0 q1 q2 q3 q4 f0 f1 f2 f3 cosqef_core
Birefa vdd irefa i = 50u*(temper + 273.15)/300.15

Lpb vdd tankpb 1u
Lnb vdd tanknb 1u
Cpb tankpb 0 1n
Cinpb inpb 0 20p
Cinnb innb 0 20p
Xcoreb vdd 0 inpb innb tankpb tanknb irefb nbiasb q0 q1 q2 q3 q4 f0 f1 f2 f3 cosqef_core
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
