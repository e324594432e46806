* COSQEF filter

.subckt cosqef vdd vss inp inn outp outn iref q0 q1 q2 q3 q4 f0 f1 f2 f3
xcore vdd vss inp inn tankp tankn iref nbias q0 q1 q2 q3 q4 f0 f1 f2 f3 cosqef_core
xouter vdd vss tankp tankn nbias outp outn cosqef_outer
.ends

* spiral, buffer and wiring outside the drawn core
.subckt cosqef_outer vdd vss tankp tankn nbias outp outn
xbuf vdd tank_bp tank_bn nbias vss outp outn cosqef_buffer
xind ind_p ind_n vdd vss cosqef_inductor

* estimated wire loads outside the core
* The spiral abuts the core, so its feeds are 40 um of TopMetal2, 10 um wide (0.05 Ohm).
* The capacitance-only extraction holds no resistance, so the core's tank wiring stands
* here too at 0.025 Ohm a side, the limit of the own row tank_wiring in
* signoff/cosqef_core_rc.toml, which bounds the drawn wiring at every bank code.
* Magic's figures are at 27 C, so both parts carry TopMetal2's +3800 ppm/K, the highest of
* the metals in the path (SG13G2 process specification, section 2.13).
rwindp tankp ind_p 0.075 tc1=3.8e-3
rwindn tankn ind_n 0.075 tc1=3.8e-3
cwindp ind_p vss 20f
cwindn ind_n vss 20f
* buffer taps the tank rails at the core edge over Metal3
rwbufp tankp tank_bp 1.5
rwbufn tankn tank_bn 1.5
cwbufp tank_bp vss 6f
cwbufn tank_bn vss 6f
* outputs run 100 um to the mixer quad
cwoutp outp vss 12f
cwoutn outn vss 12f
.ends

* The core comes from signoff's cells: its extraction, or its schematic in
* build/cosqef_core.spice.
.include cosqef_inductor.spice
