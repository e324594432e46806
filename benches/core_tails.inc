* COSQEF core tails fixture

* feed the supply, the ground pin and the PTAT reference current
vsup vdd 0 dc {vdd}
vground vss 0 dc 0
Biref vdd iref i = 50u*(temper + 273.15)/300.15

* hold the tank at the supply, as the inductor's centre tap does
vtankp vdd tankp dc 0
vtankn vdd tankn dc 0

* code bits at 0 or vdd, set by alterparam qcode and fcode
.include code_bits.inc

* inp and inn are biased inside, and nbias feeds only gates outside the core
Xdut vdd vss inp inn tankp tankn iref nbias q0_drive q1_drive q2_drive q3_drive q4_drive
+ f0_drive f1_drive f2_drive f3_drive cosqef_core
