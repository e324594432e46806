v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cosqef_buffer} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 40 0 0 {name=p3 lab=tankp}
C {lab_pin.sym} -400 40 0 1 {name=l4 sig_type=std_logic lab=tankp}
C {ipin.sym} -400 80 0 0 {name=p5 lab=tankn}
C {lab_pin.sym} -400 80 0 1 {name=l6 sig_type=std_logic lab=tankn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=nbias}
C {lab_pin.sym} -400 120 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -400 160 0 0 {name=l10 sig_type=std_logic lab=vss}
C {opin.sym} -250 0 0 0 {name=p11 lab=outp}
C {lab_pin.sym} -250 0 0 0 {name=l12 sig_type=std_logic lab=outp}
C {opin.sym} -250 40 0 0 {name=p13 lab=outn}
C {lab_pin.sym} -250 40 0 0 {name=l14 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {gm 9.6 mS at 1 mA against 0.8 mS body gm} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches M1} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {15 x the local diode M5: 1 mA at Vds 0.5 V} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l28 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 20 630 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {matches M3} 90 590 0 0 0.2 0.2 {}
T {local bias} 600 -100 0 0 0.3 0.3 {}
T {The sinks keep L = 0.3 um and take a local diode fed 1:1 from nbias, because at nbias's 2 um length they would hang about seven times the drain capacitance on outp and outn, which drive the mixer quad at 2.44 GHz.} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l31 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 580 200 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {matches the reference diode: 50 uA PTAT} 690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l36 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 620 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {PMOS diode} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M8 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l40 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 620 430 0 1 {name=l41 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 620 400 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {matches M7} 690 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l43 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 580 600 0 0 {name=l44 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 620 630 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {local diode at the sinks' length} 690 590 0 0 0.2 0.2 {}
