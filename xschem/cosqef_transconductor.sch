v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cosqef_transconductor} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {lab_pin.sym} -400 40 0 1 {name=l4 sig_type=std_logic lab=inp}
C {ipin.sym} -400 80 0 0 {name=p5 lab=inn}
C {lab_pin.sym} -400 80 0 1 {name=l6 sig_type=std_logic lab=inn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=nbias}
C {lab_pin.sym} -400 120 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -400 160 0 0 {name=l10 sig_type=std_logic lab=vss}
C {iopin.sym} -250 0 0 0 {name=p11 lab=tankp}
C {lab_pin.sym} -250 0 0 0 {name=l12 sig_type=std_logic lab=tankp}
C {iopin.sym} -250 40 0 0 {name=p13 lab=tankn}
C {lab_pin.sym} -250 40 0 0 {name=l14 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {28 mS at 3 mA, gm/Id near 9.5; minimum L for fT} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches M1} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=2u w=1680u ng=105 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=common}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {105 x the reference diode, its 16 um fingers at its 2 um length: 5.4 mA with its Vds of 0.45 V. A local diode at a shorter length would save gate area but cost 0.3 mA.} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l28 sig_type=std_logic lab=gatebias}
T {4 kOhm: 25 uA drops 0.1 V below vdd} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=gatebias}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half the reference diode: 25 uA} 690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R2 w=0.5u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l33 sig_type=std_logic lab=gatebias}
C {lab_pin.sym} 600 430 0 0 {name=l34 sig_type=std_logic lab=inp}
T {1.25 kOhm: 25 x the source, so that the gates settle about 100 ns after power-up behind 20 pF of input coupling. Until then the common node rises through M3, whose 1680 um channel couples it into nbias; 10 kOhm left the tails 6 % short 200 ns after a 100 ns supply ramp.} 690 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R3 w=0.5u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l35 sig_type=std_logic lab=gatebias}
C {lab_pin.sym} 600 630 0 0 {name=l36 sig_type=std_logic lab=inn}
T {matches R2} 690 590 0 0 0.2 0.2 {}
