* Behavioural COSQEF stand-in for bench tests

* A differential 1 nH tank with 120 Ohm of parallel loss (Q 7.8, or Q 6 with
* ind_q6=1, Q 9 with ind_q9=1) is tuned by a capacitor bank on f[3:0] and de-Q'd by a tanh
* negative conductance set by q[4:0]. Tests override the toy_ parameters to
* move the tank, so keep each one on its own line.
.param toy_l=0.5n
.param toy_cfix=7.38p
.param toy_cbit=0.139p
.param toy_cq_full=0
.param toy_gm=15m
.param toy_gneg0=3.76m
.param toy_gneg_step=0.174m
.param toy_gneg_tc=0
.param toy_gneg_vc=0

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
Ltank_p vdd tankp {toy_l}
Ltank_n vdd tankn {toy_l}
Rtank_p vdd tankp {60*(1 - ind_q6*(1 - 6/7.8) + ind_q9*(9/7.8 - 1))}
Rtank_n vdd tankn {60*(1 - ind_q6*(1 - 6/7.8) + ind_q9*(9/7.8 - 1))}
Cfixed_p tankp vss {toy_cfix}
Cfixed_n tankn vss {toy_cfix}

* frequency bank, one pair per bit
* The bottom plate follows the tank while its bit is low, so an off bit
* adds no capacitance. Ideal switches are avoided because ngspice keeps
* them off in AC.
Cbit0_p tankp bottom0_p {toy_cbit}
Cbit0_n tankn bottom0_n {toy_cbit}
Bbit0_p bottom0_p vss v = v(tankp,vss)*(1 - v(f0,vss)/v(vdd,vss))
Bbit0_n bottom0_n vss v = v(tankn,vss)*(1 - v(f0,vss)/v(vdd,vss))
Cbit1_p tankp bottom1_p {2*toy_cbit}
Cbit1_n tankn bottom1_n {2*toy_cbit}
Bbit1_p bottom1_p vss v = v(tankp,vss)*(1 - v(f1,vss)/v(vdd,vss))
Bbit1_n bottom1_n vss v = v(tankn,vss)*(1 - v(f1,vss)/v(vdd,vss))
Cbit2_p tankp bottom2_p {4*toy_cbit}
Cbit2_n tankn bottom2_n {4*toy_cbit}
Bbit2_p bottom2_p vss v = v(tankp,vss)*(1 - v(f2,vss)/v(vdd,vss))
Bbit2_n bottom2_n vss v = v(tankn,vss)*(1 - v(f2,vss)/v(vdd,vss))
Cbit3_p tankp bottom3_p {8*toy_cbit}
Cbit3_n tankn bottom3_n {8*toy_cbit}
Bbit3_p bottom3_p vss v = v(tankp,vss)*(1 - v(f3,vss)/v(vdd,vss))
Bbit3_n bottom3_n vss v = v(tankn,vss)*(1 - v(f3,vss)/v(vdd,vss))

* input transconductor, inverting into the tank, gm in proportion to vdd
Bgm tankp tankn i = 3m*tanh(toy_gm*v(vdd,vss)/1.2*v(inp,inn)/3m)

* q code as read from the pins
Bqcode qcode_read vss v = (v(q0,vss) + 2*v(q1,vss) + 4*v(q2,vss) + 8*v(q3,vss) + 16*v(q4,vss))/v(vdd,vss)
Rqcode qcode_read vss 1meg

* pair capacitance, toy_cq_full per side at q code 31 and in proportion below
Cpair_p tankp pair_p {toy_cq_full}
Cpair_n tankn pair_n {toy_cq_full}
Bpair_p pair_p vss v = v(tankp,vss)*(1 - v(qcode_read,vss)/31)
Bpair_n pair_n vss v = v(tankn,vss)*(1 - v(qcode_read,vss)/31)

* negative conductance, toy_gneg0 plus toy_gneg_step per q code at 27 C and 1.2 V
Bneg tankp tankn i = -3.5m*tanh((toy_gneg0 + toy_gneg_step*v(qcode_read,vss))*(1 + toy_gneg_tc*(temper - 27) + toy_gneg_vc*(v(vdd,vss) - 1.2))*v(tankp,tankn)/3.5m)

* unity buffers, 0.7 V down
Bbuf_p buf_p vss v = v(tankp,vss) - 0.7
Bbuf_n buf_n vss v = v(tankn,vss) - 0.7
Rbuf_p buf_p outp 20
Rbuf_n buf_n outn 20
.ends cosqef
