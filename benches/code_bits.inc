* COSQEF code-bit drivers
* Each bit of qcode and fcode is an ideal source at 0 or vdd on the nodes q0_drive to
* q4_drive and f0_drive to f3_drive; the including deck joins them to the pins.
.param qcode=0 fcode=8
Eq0 q0_drive 0 vdd 0 {qcode - 2*floor(qcode/2)}
Eq1 q1_drive 0 vdd 0 {floor(qcode/2) - 2*floor(qcode/4)}
Eq2 q2_drive 0 vdd 0 {floor(qcode/4) - 2*floor(qcode/8)}
Eq3 q3_drive 0 vdd 0 {floor(qcode/8) - 2*floor(qcode/16)}
Eq4 q4_drive 0 vdd 0 {floor(qcode/16) - 2*floor(qcode/32)}
Ef0 f0_drive 0 vdd 0 {fcode - 2*floor(fcode/2)}
Ef1 f1_drive 0 vdd 0 {floor(fcode/2) - 2*floor(fcode/4)}
Ef2 f2_drive 0 vdd 0 {floor(fcode/4) - 2*floor(fcode/8)}
Ef3 f3_drive 0 vdd 0 {floor(fcode/8) - 2*floor(fcode/16)}
