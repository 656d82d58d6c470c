v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -760 0 0 0.4 0.4 {}
T {bias.sch    reference mirrors, bias lines and Y node} 0 -730 0 0 0.4 0.4 {}
T {==================================================} 0 -700 0 0 0.4 0.4 {}
T {ports} -520 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -500 -570 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -500 -540 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -500 -510 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} -500 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -450 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -500 -420 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -500 -390 0 0 {name=p8 lab=en_delayed}
T {reference} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 uA, long to hold the ratio} 110 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=M2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the pbias diode} 110 -430 0 0 0.25 0.25 {}
T {bias lines} 600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pbias diode, two units at 20 uA} 710 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {20 uA into the nbias diode} 710 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nbias diode, two units at 20 uA} 710 -290 0 0 0.25 0.25 {}
T {Y node} 1200 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {20 uA, two pbias units} 1310 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1220 -420 0 0 {name=R1 w=1e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l26 sig_type=std_logic lab=vss}
T {11.9 kohm, 0.25 V at tt} 1330 -430 0 0 0.25 0.25 {}
T {bypass} 1800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -560 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -590 0 0 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 pF, holds Y against kickback} 1930 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -420 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 -390 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {0.5 pF, the gates add 2 to 3 pF} 1930 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -280 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -310 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.5 pF, the gates add 2 to 3 pF} 1930 -290 0 0 0.25 0.25 {}
T {power-down} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l35 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {en inverter, drives three small gates} 110 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l37 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 80 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 110 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l40 sig_type=std_logic lab=vss}
T {half the PMOS width, trip near vdd/2} 110 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {pbias to vdd when off: 3 pF in a few ns} 710 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 50 0 1 {name=l45 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 80 0 0 {name=l46 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 110 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 80 0 1 {name=l48 sig_type=std_logic lab=vss}
T {nbias to vss when off} 710 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l49 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l50 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l52 sig_type=std_logic lab=vss}
T {iref held within 10 mV of vss at 20 uA} 1310 70 0 0 0.25 0.25 {}
T {wake-up timer} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 330 0 1 {name=l103 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 20 300 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1/8 of the pbias diode, 2.5 uA into C4 once the bias runs} 110 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l105 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} -20 440 0 0 {name=l106 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l108 sig_type=std_logic lab=vss}
T {empties C4 while en is low} 110 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l110 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 620 330 0 1 {name=l111 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {squares the C4 ramp} 710 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 1 {name=l113 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 580 440 0 0 {name=l114 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 620 470 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 440 0 1 {name=l116 sig_type=std_logic lab=vss}
T {half the PMOS width} 710 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l118 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l119 sig_type=std_logic lab=en_delayed}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {drives both CCII bypass gates} 1310 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l121 sig_type=std_logic lab=en_delayed}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l122 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l124 sig_type=std_logic lab=vss}
T {half the PMOS width} 1310 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1820 300 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l140 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l141 sig_type=std_logic lab=vss}
T {0.2 pF: en_delayed about 50 ns after pbias settles} 1930 290 0 0 0.25 0.25 {}
