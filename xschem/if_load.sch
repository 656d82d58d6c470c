v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -760 0 0 0.4 0.4 {}
T {if_load.sch    Z-node load with common-mode feedback} 0 -730 0 0 0.4 0.4 {}
T {==================================================} 0 -700 0 0 0.4 0.4 {}
T {ports} -520 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=ifp}
C {devices/iopin.sym} -500 -570 0 0 {name=p2 lab=ifn}
C {devices/iopin.sym} -500 -540 0 0 {name=p3 lab=cm_drive}
C {devices/iopin.sym} -500 -510 0 0 {name=p4 lab=cm_centre}
C {devices/iopin.sym} -500 -480 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -500 -450 0 0 {name=p6 lab=pbias}
C {devices/iopin.sym} -500 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 -390 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} -500 -360 0 0 {name=p9 lab=en}
T {load resistors} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 40 -560 0 0 {name=R1 w=2e-6 l=5.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -590 0 0 {name=l1 sig_type=std_logic lab=ifp}
C {devices/lab_pin.sym} 40 -530 0 0 {name=l2 sig_type=std_logic lab=centre}
T {750 ohm, sets k RLeff} 150 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 -420 0 0 {name=R2 w=2e-6 l=5.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l3 sig_type=std_logic lab=ifn}
C {devices/lab_pin.sym} 40 -390 0 0 {name=l4 sig_type=std_logic lab=centre}
T {matches R1} 150 -430 0 0 0.25 0.25 {}
T {sense divider} 600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 -560 0 0 {name=R3 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -590 0 0 {name=l5 sig_type=std_logic lab=ifp}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l6 sig_type=std_logic lab=ifp_mid}
T {unit, 2 units per side} 750 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 -420 0 0 {name=R4 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -450 0 0 {name=l7 sig_type=std_logic lab=ifp_mid}
C {devices/lab_pin.sym} 640 -390 0 0 {name=l8 sig_type=std_logic lab=sense}
T {unit} 750 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 -280 0 0 {name=R5 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l9 sig_type=std_logic lab=ifn}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l10 sig_type=std_logic lab=ifn_mid}
T {unit} 750 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 -140 0 0 {name=R6 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l11 sig_type=std_logic lab=ifn_mid}
C {devices/lab_pin.sym} 640 -110 0 0 {name=l12 sig_type=std_logic lab=sense}
T {unit} 750 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R7 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {halves the common mode} 750 -10 0 0 0.25 0.25 {}
T {reference divider} 1200 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1240 -560 0 0 {name=R8 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -590 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l16 sig_type=std_logic lab=ref_top}
T {unit} 1350 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 -420 0 0 {name=R9 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -450 0 0 {name=l17 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 1240 -390 0 0 {name=l18 sig_type=std_logic lab=ref_mid}
T {unit} 1350 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 -280 0 0 {name=R10 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l19 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l20 sig_type=std_logic lab=ref}
T {unit} 1350 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 -140 0 0 {name=R11 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -170 0 0 {name=l21 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l22 sig_type=std_logic lab=ref_foot}
T {vdd/4, same as sense at vdd/2} 1350 -150 0 0 0.25 0.25 {}
T {centre current} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l25 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {80 uA fixed, eight pbias units} 110 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l28 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l29 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {trim mirror input} 110 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M3 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l32 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 20 100 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {4x M2, trims 30 to 210 uA} 110 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} -20 240 0 0 {name=l36 sig_type=std_logic lab=cm_centre}
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l38 sig_type=std_logic lab=vss}
T {gate range inside amplifier swing} 110 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=R12 w=1e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l39 sig_type=std_logic lab=cm_centre}
C {devices/lab_pin.sym} 0 410 0 0 {name=l40 sig_type=std_logic lab=comp}
T {about 6.8 kohm, zero near the output pole} 110 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l41 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 0 550 0 0 {name=l42 sig_type=std_logic lab=vss}
T {dominant pole, 0.86 pF} 110 510 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l43 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 0 690 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {0.38 pF, comp starts near 0.3 vdd} 110 650 0 0 0.25 0.25 {}
T {C1 and C2 split the pole capacitance so that the vdd ramp} -200 740 0 0 0.25 0.25 {}
T {leaves comp near its final voltage, because the 5 uA amplifier} -200 765 0 0 0.25 0.25 {}
T {would need 300 ns to slew it up from vss.} -200 790 0 0 0.25 0.25 {}
T {CMFB amplifier} 1800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -560 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {10 uA tail, one pbias unit} 1910 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 0 {name=M6 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l50 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l51 sig_type=std_logic lab=cm_drive}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l52 sig_type=std_logic lab=tail}
T {weak inversion, bulk on source} 1910 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -280 0 0 {name=M7 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l54 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l55 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l56 sig_type=std_logic lab=tail}
T {matches M6} 1910 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -140 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l57 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l58 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {long load for gain} 1910 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l61 sig_type=std_logic lab=cm_drive}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches M8} 1910 -10 0 0 0.25 0.25 {}
T {power-down} 2400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -560 0 0 {name=M10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l101 sig_type=std_logic lab=ref_foot}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l102 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cuts the 10 uA divider; 10 um, under 1 mV on ref} 2510 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -420 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l106 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l107 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {en inverter, drives M13 alone} 2510 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -280 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l109 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l112 sig_type=std_logic lab=vss}
T {half the PMOS width, trip near vdd/2} 2510 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -140 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l113 sig_type=std_logic lab=cm_drive}
C {devices/lab_pin.sym} 2380 -140 0 0 {name=l114 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2420 -110 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -140 0 1 {name=l116 sig_type=std_logic lab=vss}
T {cm_drive to vss: M4 and the trim mirror off} 2510 -150 0 0 0.25 0.25 {}
