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
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RS w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -170 0 0 {name=l22 sig_type=std_logic lab=nbias}
T {3 kOhm: iref pin sits 0.15 V above nbias to bias the cascodes} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {unit of every nbias mirror: 50 uA PTAT} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=cascode2}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {2 x iref into the PMOS mirror} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MC2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 230 0 1 {name=l33 sig_type=std_logic lab=cascode2}
C {lab_pin.sym} 420 200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {cascode: holds M2 off the supply} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {wide PMOS diode leaves the cascode 0.2 V} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=ctat}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {PTAT current into the subtracting node} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1 w=0.5u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l43 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 0 830 0 0 {name=l44 sig_type=std_logic lab=vss}
T {takes a current falling with temperature from the PTAT current} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M5 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 sig_type=std_logic lab=ctat}
C {lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 20 1030 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wide, so its Vgs falls with temperature} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l49 sig_type=std_logic lab=cascode6}
C {lab_pin.sym} -20 1200 0 0 {name=l50 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 20 1230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {copies the remainder 1:1} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MC6 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l53 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 380 1200 0 0 {name=l54 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 1230 0 1 {name=l55 sig_type=std_logic lab=cascode6}
C {lab_pin.sym} 420 1200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches MC2} 490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M7 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l57 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} -20 1400 0 0 {name=l58 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 20 1370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matches M3} 90 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M8 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l61 sig_type=std_logic lab=ndac}
C {lab_pin.sym} -20 1600 0 0 {name=l62 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 20 1570 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1.9 x the remainder into the DAC diode} 90 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M9 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l65 sig_type=std_logic lab=ndac}
C {lab_pin.sym} -20 1800 0 0 {name=l66 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 20 1830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {DAC diode} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M10 l=0.3u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 2000 0 0 {name=l70 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 20 2030 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l72 sig_type=std_logic lab=vss}
T {9 units always on: Q 15 at code 0} 90 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l74 sig_type=std_logic lab=q0}
C {lab_pin.sym} 820 30 0 1 {name=l75 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 820 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {switch: 4u per unit, under 30 mV drop} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MU0_0 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l77 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 780 200 0 0 {name=l78 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 820 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {unit: 4 x the DAC diode, about 11% of Q a code near Q 30} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MS1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l82 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1420 30 0 1 {name=l83 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1420 0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {switch: 4u per unit, under 30 mV drop} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MU1_0 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l85 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1380 200 0 0 {name=l86 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1420 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {unit: 4 x the DAC diode, about 11% of Q a code near Q 30} 1490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MU1_1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l89 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1380 400 0 0 {name=l90 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1420 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l94 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2020 30 0 1 {name=l95 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2020 0 0 1 {name=l96 sig_type=std_logic lab=vss}
T {switch: 4u per unit, under 30 mV drop} 2090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MU2_0 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l97 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1980 200 0 0 {name=l98 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2020 230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {unit: 4 x the DAC diode, about 11% of Q a code near Q 30} 2090 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MU2_1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l101 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1980 400 0 0 {name=l102 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2020 430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MU2_2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l105 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1980 600 0 0 {name=l106 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2020 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MU2_3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l109 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1980 800 0 0 {name=l110 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2020 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MS3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2580 0 0 0 {name=l114 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2620 30 0 1 {name=l115 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2620 0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {switch: 4u per unit, under 30 mV drop} 2690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MU3_0 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l117 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 200 0 0 {name=l118 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {unit: 4 x the DAC diode, about 11% of Q a code near Q 30} 2690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MU3_1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l121 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 400 0 0 {name=l122 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MU3_2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l125 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 600 0 0 {name=l126 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 600 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MU3_3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l129 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 800 0 0 {name=l130 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=MU3_4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l133 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 1000 0 0 {name=l134 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MU3_5 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l137 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 1200 0 0 {name=l138 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 1230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=MU3_6 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l141 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 1400 0 0 {name=l142 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 1430 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1400 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MU3_7 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l145 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2580 1600 0 0 {name=l146 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2620 1630 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1600 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MS4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l149 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3180 0 0 0 {name=l150 sig_type=std_logic lab=q4}
C {lab_pin.sym} 3220 30 0 1 {name=l151 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3220 0 0 1 {name=l152 sig_type=std_logic lab=vss}
T {switch: 4u per unit, under 30 mV drop} 3290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MU4_0 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l153 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 200 0 0 {name=l154 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 230 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {unit: 4 x the DAC diode, about 11% of Q a code near Q 30} 3290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MU4_1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l157 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 400 0 0 {name=l158 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 430 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 400 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MU4_2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l161 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 600 0 0 {name=l162 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 630 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MU4_3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l165 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 800 0 0 {name=l166 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 830 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MU4_4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l169 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 1000 0 0 {name=l170 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1030 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MU4_5 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l173 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 1200 0 0 {name=l174 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=MU4_6 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l177 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 1400 0 0 {name=l178 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1430 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MU4_7 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l181 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 1600 0 0 {name=l182 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1600 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=MU4_8 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l185 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 1800 0 0 {name=l186 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 1830 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2000 0 0 {name=MU4_9 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1970 0 1 {name=l189 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 2000 0 0 {name=l190 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 2030 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2000 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2200 0 0 {name=MU4_10 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2170 0 1 {name=l193 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 2200 0 0 {name=l194 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 2230 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2200 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2400 0 0 {name=MU4_11 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l197 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 2400 0 0 {name=l198 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 2430 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2600 0 0 {name=MU4_12 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2570 0 1 {name=l201 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 2600 0 0 {name=l202 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 2630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2800 0 0 {name=MU4_13 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2770 0 1 {name=l205 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 2800 0 0 {name=l206 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 2830 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2800 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3000 0 0 {name=MU4_14 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2970 0 1 {name=l209 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 3000 0 0 {name=l210 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 3030 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 3000 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3200 0 0 {name=MU4_15 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3170 0 1 {name=l213 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3180 3200 0 0 {name=l214 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 3220 3230 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 3200 0 1 {name=l216 sig_type=std_logic lab=vss}
