* COSQEF testbench harness

* The including deck closes the stimulus loop with its own source from node
* stim to ground (a 0 V source where only AC is run).

.param ind_q6=0 ind_q9=0
.param tran_max_step=4p
.csparam tran_max_step={tran_max_step}

* supply and PTAT reference current
* The supply holds still unless a bench sets supply_ramp to a rise time.
.param supply_ramp=0
vsup vdd 0 dc {vdd} pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1e-12)} {vdd})
Biref vdd iref i = 50u*(temper + 273.15)/300.15

* circuit temperature, read back by the noise figure
Btemp temp_sense 0 v = temper
Rtemp temp_sense 0 1k

* code bits at 0 or vdd, 1 kOhm source resistance
* A bench that sets code_logic to 1 drops these sources and drives q0_drive to
* f3_drive from the control logic's bridges, through the same resistors.
.param code_logic=0
.if (code_logic == 0)
.include code_bits.inc
.endif
Rq0 q0_drive q0 1k
Rq1 q1_drive q1 1k
Rq2 q2_drive q2 1k
Rq3 q3_drive q3 1k
Rq4 q4_drive q4 1k
Rf0 f0_drive f0 1k
Rf1 f1_drive f1 1k
Rf2 f2_drive f2 1k
Rf3 f3_drive f3 1k

* 50 Ohm source with its AC drive
Vsrc src_emf stim dc 0 ac 1
Rsrc src_emf src 50

* ideal centre-tapped 1:1 balun
* The F sources draw from the primary the current that each secondary half
* delivers, so the filter's input impedance loads the 50 Ohm source.
Ebal_p bal_p 0 src 0 0.5
Ebal_n bal_n 0 src 0 -0.5
Vbal_p bal_p drive_p 0
Vbal_n bal_n drive_n 0
Fbal_p src 0 Vbal_p 0.5
Fbal_n src 0 Vbal_n -0.5

* AC coupling to the input gates
Cin_p drive_p inp 20p
Cin_n drive_n inn 20p

* filter
Xdut vdd 0 inp inn outp outn iref q0 q1 q2 q3 q4 f0 f1 f2 f3 cosqef

* mixer switching quad as the load
.include mixer_quad.inc
