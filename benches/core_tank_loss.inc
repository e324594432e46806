* COSQEF core tank loss fixture

* feed the supply, the ground pin and the PTAT reference current
vsup vdd 0 dc {vdd}
vground vss 0 dc 0
Biref vdd iref i = 50u*(temper + 273.15)/300.15

* code bits at 0 or vdd, set by alterparam qcode and fcode
.include code_bits.inc

* Chokes hold the tank at the supply as the inductor's centre tap does, and the input
* gates, biased inside, are grounded for AC.
Lp vdd tankp 1u
Ln vdd tankn 1u
Cinp inp 0 20p
Cinn inn 0 20p

* drive 1 A into tankp and 1 A out of tankn
Ip 0 tankp dc 0 ac 1
In tankn 0 dc 0 ac 1

* nbias feeds only gates outside the core
Xdut vdd vss inp inn tankp tankn iref nbias q0_drive q1_drive q2_drive q3_drive q4_drive
+ f0_drive f1_drive f2_drive f3_drive cosqef_core
