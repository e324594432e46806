v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cosqef_q_dac} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 40 0 0 {name=p3 lab=iref}
C {lab_pin.sym} -400 40 0 1 {name=l4 sig_type=std_logic lab=iref}
C {ipin.sym} -400 80 0 0 {name=p5 lab=q0}
C {lab_pin.sym} -400 80 0 1 {name=l6 sig_type=std_logic lab=q0}
C {ipin.sym} -400 120 0 0 {name=p7 lab=q1}
C {lab_pin.sym} -400 120 0 1 {name=l8 sig_type=std_logic lab=q1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=q2}
C {lab_pin.sym} -400 160 0 1 {name=l10 sig_type=std_logic lab=q2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=q3}
C {lab_pin.sym} -400 200 0 1 {name=l12 sig_type=std_logic lab=q3}
C {ipin.sym} -400 240 0 0 {name=p13 lab=q4}
C {lab_pin.sym} -400 240 0 1 {name=l14 sig_type=std_logic lab=q4}
C {iopin.sym} -400 280 0 0 {name=p15 lab=vss}
C {lab_pin.sym} -400 280 0 0 {name=l16 sig_type=std_logic lab=vss}
C {iopin.sym} -250 0 0 0 {name=p17 lab=tail}
C {lab_pin.sym} -250 0 0 0 {name=l18 sig_type=std_logic lab=tail}
C {opin.sym} -250 40 0 0 {name=p19 lab=nbias}
C {lab_pin.sym} -250 40 0 0 {name=l20 sig_type=std_logic lab=nbias}
T {reference} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RS w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -170 0 0 {name=l22 sig_type=std_logic lab=nbias}
T {1 kOhm: the iref pin, 50 mV above nbias, biases the cascodes and leaves x and z room at 1.14 V} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {unit of every nbias mirror: 50 uA PTAT. 32 um2 in one 16 um finger, as wide as every finger that mirrors it, because its offset reaches the negative-gm tail through both MA and MC; L = 2 um sets every nbias mirror's length} 90 -10 0 0 0.2 0.2 {}
T {loop currents} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MA l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=sinka}
C {lab_pin.sym} -20 400 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {50 uA PTAT out of x: a copy of M1, because equal devices at equal current match best} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCA l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=sinka}
C {lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {cascode: holds MA off the supply. Short and eight times MA's W/L, so that its Vgs sits well under the 50 mV that RS gives and MA stays saturated} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MC l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=sinkc}
C {lab_pin.sym} 580 400 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {matches MA: out of loop node z. I(MPB) is I(RF) less I(MC), so its offset counts about 1 + I(MC)/I(MPB) times} 690 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCC l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l39 sig_type=std_logic lab=z}
C {lab_pin.sym} 580 200 0 0 {name=l40 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 230 0 1 {name=l41 sig_type=std_logic lab=sinkc}
C {lab_pin.sym} 620 200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {matches MCA} 690 190 0 0 0.2 0.2 {}
T {slope loop} 0 540 0 0 0.3 0.3 {}
T {MPA to MPD run in moderate inversion, so I(MPD) follows 15 I(MA) I(MC) / I(MPB) only roughly; L = 0.5 um keeps them nearer weak inversion in the area, which the slow corner's 85 C ratio needs, a product of two PTAT currents over one that falls with temperature.} 0 570 0 0 0.2 0.2 {}
T {I(MPB) is the current of RF, about Vgs(MP0)/RF, less I(MC). MPD feeds one DAC unit, 0.46 mA at typical and 27 C.} 0 590 0 0 0.2 0.2 {}
T {An rppd corner scales the tail, which the trim absorbs, and leaves its temperature ratio.} 0 610 0 0 0.2 0.2 {}
T {MPA and MPD share a well at y, MPB and MPC a well at s, so no loop device sees body effect.} 0 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP0 l=0.5u w=880u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 830 0 1 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {level shift: its Vgs, falling with temperature, lies across RF; carries MPA's and MPD's current at the density of 600 um for 0.29 mA, and x keeps 0.3 V at typical} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPA l=0.5u w=200u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1000 0 0 {name=l48 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1030 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1000 0 1 {name=l50 sig_type=std_logic lab=y}
T {loop input diode; the loop's L = 0.5 um doubles every device's W/L in the same area, which keeps the loop nearer weak inversion and the tail as steep as the slow corner needs} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPB l=0.5u w=300u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l51 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1200 0 0 {name=l52 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l54 sig_type=std_logic lab=s}
T {1.5 x MPA: adds a PTAT part to the voltage across RF; a lower ratio makes the tail steeper} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPC l=0.5u w=200u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l55 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1400 0 0 {name=l56 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 1430 0 1 {name=l57 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 1400 0 1 {name=l58 sig_type=std_logic lab=s}
T {matches MPA} 90 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPD l=0.5u w=2000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l59 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1600 0 0 {name=l60 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 1630 0 1 {name=l61 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 20 1600 0 1 {name=l62 sig_type=std_logic lab=y}
T {loop output into the DAC diode, 0.46 mA at 27 C; its width sets the unit current} 90 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RF w=1u l=18.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1030 0 0 {name=l64 sig_type=std_logic lab=s}
T {4.8 kOhm: about 100 uA at 27 C, of which MC takes half; 1 um wide for matching} 690 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MD l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l65 sig_type=std_logic lab=ndac}
C {lab_pin.sym} -20 1800 0 0 {name=l66 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 20 1830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {DAC diode: exactly one unit, so that its offset against the units spreads the tail little; belongs in the array's centroid} 90 1790 0 0 0.2 0.2 {}
T {DAC: 4 base units and q[4:0] over 31 more, every unit W = 48 um, L = 0.5 um, ng = 8} 800 -300 0 0 0.3 0.3 {}
T {A unit draws about 0.46 mA at typical and 27 C, so one code is 6 to 14% of the trimmed tail over the trimmed codes 3 to 13.} 800 -260 0 0 0.2 0.2 {}
T {Units 48 um wide hold the 32 um units' current density, and with it the tail's 85 C ratio. Near 0.35 V a unit still moves about 5% per 0.1 V of drain, and the tail node follows vdd.} 800 -240 0 0 0.2 0.2 {}
T {Every switch, the base's too, is 12 um per unit, so that every unit sees the same drain.} 800 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSB l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l71 sig_type=std_logic lab=base}
C {lab_pin.sym} 820 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {always on: matches the bit switches} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MB0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l73 sig_type=std_logic lab=base}
C {lab_pin.sym} 780 200 0 0 {name=l74 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 820 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {base unit: 4 of them keep q = 0 under loaded Q 30 with the tank at Q 9 at ff with worst-case passives, where the unit is 2.2 times its value at ss with best-case passives; the 35 units of the top code then reach loaded Q 30 with the tank at Q 6 there} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MB1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l77 sig_type=std_logic lab=base}
C {lab_pin.sym} 780 400 0 0 {name=l78 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 820 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MB2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l81 sig_type=std_logic lab=base}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 820 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MB3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l85 sig_type=std_logic lab=base}
C {lab_pin.sym} 780 800 0 0 {name=l86 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 820 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MS0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l149 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l150 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1420 30 0 1 {name=l151 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1420 0 0 1 {name=l152 sig_type=std_logic lab=vss}
T {switch: 12 um per unit} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MU0_0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l153 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1380 200 0 0 {name=l154 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1420 230 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {unit, as the base units} 1490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l157 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l158 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2020 30 0 1 {name=l159 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2020 0 0 1 {name=l160 sig_type=std_logic lab=vss}
T {switch: 12 um per unit} 2090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MU1_0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l161 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1980 200 0 0 {name=l162 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2020 230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MU1_1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l165 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1980 400 0 0 {name=l166 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2020 430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MS2 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l169 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2580 0 0 0 {name=l170 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2620 30 0 1 {name=l171 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2620 0 0 1 {name=l172 sig_type=std_logic lab=vss}
T {switch: 12 um per unit} 2690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MU2_0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l173 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2580 200 0 0 {name=l174 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MU2_1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l177 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2580 400 0 0 {name=l178 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 430 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 400 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MU2_2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l181 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2580 600 0 0 {name=l182 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 600 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MU2_3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l185 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2580 800 0 0 {name=l186 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 830 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MS3 l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l189 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3180 0 0 0 {name=l190 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3220 30 0 1 {name=l191 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3220 0 0 1 {name=l192 sig_type=std_logic lab=vss}
T {switch: 12 um per unit} 3290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MU3_0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l193 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 200 0 0 {name=l194 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 230 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MU3_1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l197 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 400 0 0 {name=l198 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 430 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MU3_2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l201 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 600 0 0 {name=l202 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MU3_3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l205 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 800 0 0 {name=l206 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 830 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MU3_4 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l209 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 1000 0 0 {name=l210 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1030 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MU3_5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l213 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 1200 0 0 {name=l214 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1230 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=MU3_6 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l217 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 1400 0 0 {name=l218 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1430 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MU3_7 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l221 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 1600 0 0 {name=l222 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1600 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MS4 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l225 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3780 0 0 0 {name=l226 sig_type=std_logic lab=q4}
C {lab_pin.sym} 3820 30 0 1 {name=l227 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3820 0 0 1 {name=l228 sig_type=std_logic lab=vss}
T {switch: 12 um per unit} 3890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=MU4_0 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l229 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 200 0 0 {name=l230 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 230 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 200 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 0 {name=MU4_1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l233 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 400 0 0 {name=l234 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 430 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 400 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=MU4_2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 1 {name=l237 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 600 0 0 {name=l238 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 630 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 600 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 800 0 0 {name=MU4_3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=l241 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 800 0 0 {name=l242 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 830 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 800 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1000 0 0 {name=MU4_4 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 970 0 1 {name=l245 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 1000 0 0 {name=l246 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 1030 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1000 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1200 0 0 {name=MU4_5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 1 {name=l249 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 1200 0 0 {name=l250 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 1230 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1200 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1400 0 0 {name=MU4_6 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1370 0 1 {name=l253 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 1400 0 0 {name=l254 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 1430 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1400 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1600 0 0 {name=MU4_7 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1570 0 1 {name=l257 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 1600 0 0 {name=l258 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 1630 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1600 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1800 0 0 {name=MU4_8 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1770 0 1 {name=l261 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 1800 0 0 {name=l262 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 1830 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1800 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2000 0 0 {name=MU4_9 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1970 0 1 {name=l265 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 2000 0 0 {name=l266 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 2030 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2000 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2200 0 0 {name=MU4_10 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 2170 0 1 {name=l269 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 2200 0 0 {name=l270 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 2230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2200 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2400 0 0 {name=MU4_11 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 2370 0 1 {name=l273 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 2400 0 0 {name=l274 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 2430 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2400 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2600 0 0 {name=MU4_12 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 2570 0 1 {name=l277 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 2600 0 0 {name=l278 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 2630 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2600 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2800 0 0 {name=MU4_13 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 2770 0 1 {name=l281 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 2800 0 0 {name=l282 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 2830 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2800 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 3000 0 0 {name=MU4_14 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 2970 0 1 {name=l285 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 3000 0 0 {name=l286 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 3030 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 3000 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 3200 0 0 {name=MU4_15 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 3170 0 1 {name=l289 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3780 3200 0 0 {name=l290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3820 3230 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 3200 0 1 {name=l292 sig_type=std_logic lab=vss}
