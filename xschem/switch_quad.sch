v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -560 0 0 0.4 0.4 {}
T {switch_quad.sch    double-balanced NMOS switching quad} 0 -530 0 0 0.4 0.4 {}
T {==================================================} 0 -500 0 0 0.4 0.4 {}
T {ports} -360 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -340 -400 0 0 {name=p1 lab=rf_p}
C {devices/iopin.sym} -340 -370 0 0 {name=p2 lab=rf_n}
C {devices/iopin.sym} -340 -340 0 0 {name=p3 lab=lo_p}
C {devices/iopin.sym} -340 -310 0 0 {name=p4 lab=lo_n}
C {devices/iopin.sym} -340 -280 0 0 {name=p5 lab=x_p}
C {devices/iopin.sym} -340 -250 0 0 {name=p6 lab=x_n}
C {devices/iopin.sym} -340 -220 0 0 {name=p7 lab=vss}
T {lo_p phase} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l1 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l2 sig_type=std_logic lab=rf_p}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l3 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l4 sig_type=std_logic lab=vss}
T {16 um: Ron near 40 ohm at vdd/2 overdrive} 160 -370 0 0 0.25 0.25 {}
T {0.13 um: least gate charge for the LO buffer} 160 -345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l5 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l6 sig_type=std_logic lab=rf_n}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as M1} 160 -210 0 0 0.25 0.25 {}
T {lo_n phase} 500 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l9 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l10 sig_type=std_logic lab=rf_p}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l11 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same as M1} 660 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l13 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l14 sig_type=std_logic lab=rf_n}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l15 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same as M1} 660 -210 0 0 0.25 0.25 {}
