* COSQEF core bias fixture

* feed the supply, the ground pin and the PTAT reference current
vsup vdd 0 dc {vdd}
vground vss 0 dc 0
Biref vdd iref i = 50u*(temper + 273.15)/300.15

* hold the tank at the supply, as the inductor's centre tap does
vtankp vdd tankp dc 0
vtankn vdd tankn dc 0

* drive the trimmed codes f = 7 and q = 7
vq0 q0 0 dc {vdd}
vq1 q1 0 dc {vdd}
vq2 q2 0 dc {vdd}
vq3 q3 0 dc 0
vq4 q4 0 dc 0
vf0 f0 0 dc {vdd}
vf1 f1 0 dc {vdd}
vf2 f2 0 dc {vdd}
vf3 f3 0 dc 0

* inp and inn are biased inside, and nbias feeds only gates outside the core
Xdut vdd vss inp inn tankp tankn iref nbias q0 q1 q2 q3 q4 f0 f1 f2 f3 cosqef_core
