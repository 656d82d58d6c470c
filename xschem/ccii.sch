v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -760 0 0 0.4 0.4 {}
T {ccii.sch    CCII+ current conveyor for the IF path} 0 -730 0 0 0.4 0.4 {}
T {==================================================} 0 -700 0 0 0.4 0.4 {}
T {ports} -360 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -340 -600 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -340 -570 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -340 -540 0 0 {name=p3 lab=xs}
C {devices/iopin.sym} -340 -510 0 0 {name=p4 lab=z}
C {devices/iopin.sym} -340 -480 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -340 -450 0 0 {name=p6 lab=pbias}
C {devices/iopin.sym} -340 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -340 -390 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} -340 -360 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -340 -330 0 0 {name=p10 lab=en_delayed}
T {input pair and tail} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=M1 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {32 x pbias unit, 320 uA tail} 160 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -410 0 0 {name=M2 l=0.3u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -410 0 0 {name=l6 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l8 sig_type=std_logic lab=tail}
T {48 um2 for offset, weak inversion} 160 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=M3 l=0.3u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l10 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l12 sig_type=std_logic lab=tail}
T {matches M2} 160 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -110 0 0 {name=M4 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 80 -110 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l16 sig_type=std_logic lab=vss}
T {low Vgs leaves the pair 0.2 V of drain room hot at 1.08 V} 160 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M5 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 10 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 40 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M4} 160 20 0 0 0.25 0.25 {}
T {X stage} 500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=M6 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
T {250 uA at the load Vgs, low overdrive for IM3} 660 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -410 0 0 {name=M7 l=0.3u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -410 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {9.5 x replica, 250 uA quiescent} 660 -430 0 0 0.25 0.25 {}
T {Z copies} 1000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -560 0 0 {name=M8 l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l29 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l30 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l32 sig_type=std_logic lab=vss}
T {k = 2.5 copy of M6, 20 against 8 fingers of 5 um} 1160 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -410 0 0 {name=M9 l=0.3u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -410 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l35 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {k = 2.5 copy of M7, 25 against 10 fingers of 5 um} 1160 -430 0 0 0.25 0.25 {}
T {quasi-floating gate} 1500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=M10 l=0.3u w=5.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l38 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l39 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {replica of M7, 5.25 um sets 250 uA at tt} 1660 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -410 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l41 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1580 -410 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l44 sig_type=std_logic lab=vss}
T {2 x nbias unit, 25 uA at the pq drain voltage} 1660 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -260 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -290 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l46 sig_type=std_logic lab=n1}
T {1.35 pF, PMOS gate follows n1 at 0.57, one 30 um plate} 1660 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 -110 0 0 {name=R1 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -140 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l48 sig_type=std_logic lab=pq}
T {31 kohm rppd (tighter than rhigh), corner 2.3 to 3.2 MHz} 1660 -130 0 0 0.25 0.25 {}
T {compensation} 2000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -560 0 0 {name=C2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -590 0 0 {name=l49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2100 -530 0 1 {name=l50 sig_type=std_logic lab=cm}
T {0.87 pF Miller, sets Zx at 25 MHz} 2160 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 -410 0 0 {name=R2 w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -440 0 0 {name=l51 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 2100 -380 0 1 {name=l52 sig_type=std_logic lab=x}
T {1.3 kohm, LHP zero near crossover, 66 deg or more} 2160 -430 0 0 0.25 0.25 {}
T {power-down} 1600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -80 0 0 {name=M12 l=0.13u w=5.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l55 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pq to vdd when off, so pg follows and M7, M9 carry no current. M10's finger, to share its straps} 1660 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=M13 l=0.13u w=5.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l58 sig_type=std_logic lab=en_delayed}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l59 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {bypasses R1 in power-down and for about 70 ns of wake-up, so pg does not relax through R1 from vdd. M10's finger} 1660 50 0 0 0.25 0.25 {}
