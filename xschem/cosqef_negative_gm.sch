v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cosqef_negative_gm} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tankp}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=tankp}
C {iopin.sym} -400 40 0 0 {name=p3 lab=tankn}
C {lab_pin.sym} -400 40 0 0 {name=l4 sig_type=std_logic lab=tankn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -400 80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {iopin.sym} -250 0 0 0 {name=p7 lab=tail}
C {lab_pin.sym} -250 0 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Vov 0.24 V at 2 mA keeps compression low; gm 15 mS. 16 fingers of 2.5 um, with strips 0.3 um wide in Metal1 and Metal2, hold each drain strip under 1.5 mA/um at the top code} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M1} 90 190 0 0 0.2 0.2 {}
