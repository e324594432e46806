* COSQEF core

.subckt cosqef_core vdd vss inp inn tankp tankn iref nbias q0 q1 q2 q3 q4 f0 f1 f2 f3
xgm vdd inp inn nbias vss tankp tankn cosqef_transconductor
xneg tankp tankn vss tail cosqef_negative_gm
xdac vdd iref q0 q1 q2 q3 q4 vss tail nbias cosqef_q_dac
xbank tankp tankn f0 f1 f2 f3 vss cosqef_cap_bank
.ends

