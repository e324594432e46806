* Behavioural COSQEF stand-in for bench tests

* The pins match the filter's top cell. A differential 1 nH tank with 120 Ohm
* of parallel loss (Q 7.8, or Q 6 with ind_q6=1) is tuned by a switched
* capacitor bank on f[3:0] and de-Q'd by a tanh negative conductance set by
* q[4:0]. The f step is about 20 MHz near code 8 and Q rises about 8% per q code.
.subckt cosqef vdd vss inp inn outp outn iref q0 q1 q2 q3 q4 f0 f1 f2 f3

* input gates, biased 0.1 V below vdd
Bgate gate_bias vss v = v(vdd,vss) - 0.1
Rgate_p inp gate_bias 5k
Rgate_n inn gate_bias 5k
Cgate_p inp vss 150f
Cgate_n inn vss 150f

* reference input
Rref iref vss 10k

* tank, centre tap at vdd
Ltank_p vdd tankp 0.5n
Ltank_n vdd tankn 0.5n
Rtank_p vdd tankp {60*(1 - ind_q6*(1 - 6/7.8))}
Rtank_n vdd tankn {60*(1 - ind_q6*(1 - 6/7.8))}
Cfixed_p tankp vss 7.38p
Cfixed_n tankn vss 7.38p

* frequency bank, one pair per bit
* The bottom plate follows the tank while its bit is low, so an off bit
* adds no capacitance. Ideal switches are avoided because ngspice keeps
* them off in AC.
Cbit0_p tankp bottom0_p 0.139p
Cbit0_n tankn bottom0_n 0.139p
Bbit0_p bottom0_p vss v = v(tankp,vss)*(1 - v(f0,vss)/v(vdd,vss))
Bbit0_n bottom0_n vss v = v(tankn,vss)*(1 - v(f0,vss)/v(vdd,vss))
Cbit1_p tankp bottom1_p 0.278p
Cbit1_n tankn bottom1_n 0.278p
Bbit1_p bottom1_p vss v = v(tankp,vss)*(1 - v(f1,vss)/v(vdd,vss))
Bbit1_n bottom1_n vss v = v(tankn,vss)*(1 - v(f1,vss)/v(vdd,vss))
Cbit2_p tankp bottom2_p 0.556p
Cbit2_n tankn bottom2_n 0.556p
Bbit2_p bottom2_p vss v = v(tankp,vss)*(1 - v(f2,vss)/v(vdd,vss))
Bbit2_n bottom2_n vss v = v(tankn,vss)*(1 - v(f2,vss)/v(vdd,vss))
Cbit3_p tankp bottom3_p 1.112p
Cbit3_n tankn bottom3_n 1.112p
Bbit3_p bottom3_p vss v = v(tankp,vss)*(1 - v(f3,vss)/v(vdd,vss))
Bbit3_n bottom3_n vss v = v(tankn,vss)*(1 - v(f3,vss)/v(vdd,vss))

* input transconductor, inverting into the tank
Bgm tankp tankn i = 3m*tanh(15m*v(inp,inn)/3m)

* q code as read from the pins
Bqcode qcode_read vss v = (v(q0,vss) + 2*v(q1,vss) + 4*v(q2,vss) + 8*v(q3,vss) + 16*v(q4,vss))/v(vdd,vss)
Rqcode qcode_read vss 1meg

* negative conductance, 3.76 mS plus 0.174 mS per q code
Bneg tankp tankn i = -3.5m*tanh((3.76m + 0.174m*v(qcode_read,vss))*v(tankp,tankn)/3.5m)

* unity buffers, 0.7 V down
Bbuf_p buf_p vss v = v(tankp,vss) - 0.7
Bbuf_n buf_n vss v = v(tankn,vss) - 0.7
Rbuf_p buf_p outp 20
Rbuf_n buf_n outn 20
.ends cosqef
