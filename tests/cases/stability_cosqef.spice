* Behavioural COSQEF stand-in for the stability bench

* A differential 1 nH tank with 120 Ohm of parallel loss is tuned by a
* capacitor bank on f[3:0] and de-Q'd by a negative conductance of
* stab_gneg0 plus stab_gneg_step per q code, plus stab_gneg_jump from q code
* stab_jump_code on, scaled by stab_gneg_tc per kelvin from 27 C. While the
* tank swings less than about 0.1 V, its envelope therefore grows at
* (Gneg - 1/120)/C per second, C being one side's capacitance.
* From stab_hold on (0 is never), the outputs stop following the tank.
* Tests override the stab_ parameters, so keep each one on its own line.
.param stab_cfix=7.38p
.param stab_cbit=0.139p
.param stab_gneg0=4.2m
.param stab_gneg_step=0.2m
.param stab_gneg_jump=0
.param stab_jump_code=32
.param stab_gneg_tc=0
.param stab_hold=0

.subckt cosqef vdd vss inp inn outp outn iref q0 q1 q2 q3 q4 f0 f1 f2 f3

* input gates, biased 0.1 V below vdd
Bgate gate_bias vss v = v(vdd,vss) - 0.1
Rgate_p inp gate_bias 5k
Rgate_n inn gate_bias 5k
Cgate_p inp vss 150f
Cgate_n inn vss 150f
Rref iref vss 10k

* tank, centre tap at vdd
Ltank_p vdd tankp 0.5n
Ltank_n vdd tankn 0.5n
Rtank_p vdd tankp 60
Rtank_n vdd tankn 60
Cfixed_p tankp vss {stab_cfix}
Cfixed_n tankn vss {stab_cfix}

* frequency bank, binary weighted
* An off bit's bottom plate follows the tank, so that it adds no capacitance.
Cbit0_p tankp bottom0_p {stab_cbit}
Cbit0_n tankn bottom0_n {stab_cbit}
Bbit0_p bottom0_p vss v = v(tankp,vss)*(1 - v(f0,vss)/v(vdd,vss))
Bbit0_n bottom0_n vss v = v(tankn,vss)*(1 - v(f0,vss)/v(vdd,vss))
Cbit1_p tankp bottom1_p {2*stab_cbit}
Cbit1_n tankn bottom1_n {2*stab_cbit}
Bbit1_p bottom1_p vss v = v(tankp,vss)*(1 - v(f1,vss)/v(vdd,vss))
Bbit1_n bottom1_n vss v = v(tankn,vss)*(1 - v(f1,vss)/v(vdd,vss))
Cbit2_p tankp bottom2_p {4*stab_cbit}
Cbit2_n tankn bottom2_n {4*stab_cbit}
Bbit2_p bottom2_p vss v = v(tankp,vss)*(1 - v(f2,vss)/v(vdd,vss))
Bbit2_n bottom2_n vss v = v(tankn,vss)*(1 - v(f2,vss)/v(vdd,vss))
Cbit3_p tankp bottom3_p {8*stab_cbit}
Cbit3_n tankn bottom3_n {8*stab_cbit}
Bbit3_p bottom3_p vss v = v(tankp,vss)*(1 - v(f3,vss)/v(vdd,vss))
Bbit3_n bottom3_n vss v = v(tankn,vss)*(1 - v(f3,vss)/v(vdd,vss))

* input transconductor, inverting into the tank
Bgm tankp tankn i = 15m*v(inp,inn)

* q code as read from the pins
Bqcode qcode_read vss v = (v(q0,vss) + 2*v(q1,vss) + 4*v(q2,vss) + 8*v(q3,vss) + 16*v(q4,vss))/v(vdd,vss)
Rqcode qcode_read vss 1meg

* negative conductance, limited to 3.5 mA
Bgneg gneg vss v = (stab_gneg0 + stab_gneg_step*v(qcode_read,vss) + stab_gneg_jump*u(v(qcode_read,vss) - stab_jump_code + 0.5))*(1 + stab_gneg_tc*(temper - 27))
Rgneg gneg vss 1meg
Bneg tankp tankn i = -3.5m*tanh(v(gneg,vss)*v(tankp,tankn)/3.5m)

* unity buffers, 0.7 V down
* The hold takes 0.1 ns, so that the step stays resolved.
Bfollow follow vss v = 1 - u(stab_hold)*min(max((time - stab_hold)/1e-10, 0), 1)
Bbuf_p buf_p vss v = v(vdd,vss) - 0.7 + v(tankp,vdd)*v(follow,vss)
Bbuf_n buf_n vss v = v(vdd,vss) - 0.7 + v(tankn,vdd)*v(follow,vss)
Rbuf_p buf_p outp 20
Rbuf_n buf_n outn 20
.ends cosqef
