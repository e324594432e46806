v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cosqef_cap_bank} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tankp}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=tankp}
C {iopin.sym} -400 40 0 0 {name=p3 lab=tankn}
C {lab_pin.sym} -400 40 0 0 {name=l4 sig_type=std_logic lab=tankn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=f0}
C {lab_pin.sym} -400 80 0 1 {name=l6 sig_type=std_logic lab=f0}
C {ipin.sym} -400 120 0 0 {name=p7 lab=f1}
C {lab_pin.sym} -400 120 0 1 {name=l8 sig_type=std_logic lab=f1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=f2}
C {lab_pin.sym} -400 160 0 1 {name=l10 sig_type=std_logic lab=f2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=f3}
C {lab_pin.sym} -400 200 0 1 {name=l12 sig_type=std_logic lab=f3}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -400 240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=39u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l15 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l16 sig_type=std_logic lab=tankn}
T {1.61 pF: centres the extracted core, so that typical trims at f = 7 and the process ends at 2 and 14} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=39u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=tankp}
T {matches C1} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS0 l=0.13u w=50u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=f0}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {50u per unit: 13 Ohm a unit, switch Q 70} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RP0 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l23 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 600 230 0 0 {name=l24 sig_type=std_logic lab=vss}
T {41 kOhm, 0.01 mS of tank loss} 690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RN0 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l25 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 600 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CP0_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l27 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 630 0 0 {name=l28 sig_type=std_logic lab=sp0}
T {161 fF: 19 MHz a code at typical, at most 22 MHz at the slow corners; a larger step would not fit both process ends into the bank} 690 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CN0_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l29 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 600 830 0 0 {name=l30 sig_type=std_logic lab=sn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS1 l=0.13u w=100u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1220 30 0 1 {name=l33 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1220 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {scales with the bit} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RP1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l35 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1200 230 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RN1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l37 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1200 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CP1_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l39 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1200 630 0 0 {name=l40 sig_type=std_logic lab=sp1}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CN1_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l41 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1200 830 0 0 {name=l42 sig_type=std_logic lab=sn1}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CP1_1 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l43 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1200 1030 0 0 {name=l44 sig_type=std_logic lab=sp1}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CN1_1 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l45 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1200 1230 0 0 {name=l46 sig_type=std_logic lab=sn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS2 l=0.13u w=200u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l47 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1780 0 0 0 {name=l48 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1820 30 0 1 {name=l49 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1820 0 0 1 {name=l50 sig_type=std_logic lab=vss}
T {scales with the bit} 1890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RP2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l51 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1800 230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RN2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l53 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1800 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CP2_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l55 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1800 630 0 0 {name=l56 sig_type=std_logic lab=sp2}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CN2_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l57 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1800 830 0 0 {name=l58 sig_type=std_logic lab=sn2}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CP2_1 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l59 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1800 1030 0 0 {name=l60 sig_type=std_logic lab=sp2}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CN2_1 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l61 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1800 1230 0 0 {name=l62 sig_type=std_logic lab=sn2}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CP2_2 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l63 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1800 1430 0 0 {name=l64 sig_type=std_logic lab=sp2}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CN2_2 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l65 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1800 1630 0 0 {name=l66 sig_type=std_logic lab=sn2}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CP2_3 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l67 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1800 1830 0 0 {name=l68 sig_type=std_logic lab=sp2}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=CN2_3 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l69 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1800 2030 0 0 {name=l70 sig_type=std_logic lab=sn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS3 l=0.13u w=400u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l71 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 2380 0 0 0 {name=l72 sig_type=std_logic lab=f3}
C {lab_pin.sym} 2420 30 0 1 {name=l73 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 2420 0 0 1 {name=l74 sig_type=std_logic lab=vss}
T {scales with the bit} 2490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RP3 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l75 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 2400 230 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RN3 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l77 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 2400 430 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CP3_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l79 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 630 0 0 {name=l80 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=CN3_0 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l81 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 830 0 0 {name=l82 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=CP3_1 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l83 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 1030 0 0 {name=l84 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CN3_1 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l85 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 1230 0 0 {name=l86 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=CP3_2 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=l87 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 1430 0 0 {name=l88 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CN3_2 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l89 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 1630 0 0 {name=l90 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=CP3_3 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l91 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 1830 0 0 {name=l92 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 2000 0 0 {name=CN3_3 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=l93 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 2030 0 0 {name=l94 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 2200 0 0 {name=CP3_4 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2170 0 0 {name=l95 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 2230 0 0 {name=l96 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=CN3_4 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l97 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 2430 0 0 {name=l98 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 2600 0 0 {name=CP3_5 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2570 0 0 {name=l99 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 2630 0 0 {name=l100 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 2800 0 0 {name=CN3_5 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2770 0 0 {name=l101 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 2830 0 0 {name=l102 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 3000 0 0 {name=CP3_6 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 0 {name=l103 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 3030 0 0 {name=l104 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 3200 0 0 {name=CN3_6 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 3170 0 0 {name=l105 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 3230 0 0 {name=l106 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 2400 3400 0 0 {name=CP3_7 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 3370 0 0 {name=l107 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 3430 0 0 {name=l108 sig_type=std_logic lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 2400 3600 0 0 {name=CN3_7 model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 3570 0 0 {name=l109 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2400 3630 0 0 {name=l110 sig_type=std_logic lab=sn3}
