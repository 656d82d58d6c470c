v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -1160 0 0 0.4 0.4 {}
T {lo_buffer.sch    inverter-chain LO driver for the quad gates} 0 -1130 0 0 0.4 0.4 {}
T {==================================================} 0 -1100 0 0 0.4 0.4 {}
T {ports} -360 -1040 0 0 0.3 0.3 {}
C {devices/iopin.sym} -340 -1000 0 0 {name=p1 lab=lop}
C {devices/iopin.sym} -340 -970 0 0 {name=p2 lab=lon}
C {devices/iopin.sym} -340 -940 0 0 {name=p3 lab=lo_p}
C {devices/iopin.sym} -340 -910 0 0 {name=p4 lab=lo_n}
C {devices/iopin.sym} -340 -880 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -340 -850 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -340 -820 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -340 -790 0 0 {name=p8 lab=en}
T {lo_p phase} 0 -1040 0 0 0.3 0.3 {}
T {fed from lon, three inversions} 200 -1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 -920 0 0 {name=C11 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -950 0 1 {name=l1 sig_type=std_logic lab=input_p}
C {devices/lab_pin.sym} 40 -890 0 1 {name=l2 sig_type=std_logic lab=lon}
T {0.25 pF, 4 % loss into stage 1} 100 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 -720 0 0 {name=R11 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -750 0 1 {name=l3 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 40 -690 0 1 {name=l4 sig_type=std_logic lab=input_p}
T {10 kohm from its own output: stage 1 sits at its own trip} 100 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -920 0 0 {name=M11 l=0.13u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -950 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -920 0 0 {name=l8 sig_type=std_logic lab=input_p}
C {devices/lab_pin.sym} 440 -890 0 1 {name=l9 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 440 -920 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {full swing into stage 2 at ss_cold} 480 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -800 0 0 {name=M12 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -830 0 1 {name=l11 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l12 sig_type=std_logic lab=input_p}
C {devices/lab_pin.sym} 440 -770 0 1 {name=l13 sig_type=std_logic lab=foot_p}
C {devices/lab_pin.sym} 440 -800 0 1 {name=l14 sig_type=std_logic lab=vss}
T {ratio 2: full swing into stage 2} 480 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -920 0 0 {name=M13 l=0.13u w=14u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -950 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -920 0 0 {name=l16 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 800 -890 0 1 {name=l17 sig_type=std_logic lab=stage2_p}
C {devices/lab_pin.sym} 800 -920 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {ratio 2.3: widest ss_cold swing} 840 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -800 0 0 {name=M14 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -830 0 1 {name=l19 sig_type=std_logic lab=stage2_p}
C {devices/lab_pin.sym} 760 -800 0 0 {name=l20 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 800 -770 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -800 0 1 {name=l22 sig_type=std_logic lab=vss}
T {stage 1 fan-out under 1 for speed} 840 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -920 0 0 {name=M15 l=0.13u w=16u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -950 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -920 0 0 {name=l24 sig_type=std_logic lab=in3_p}
C {devices/lab_pin.sym} 1160 -890 0 1 {name=l25 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 1160 -920 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {ratio 1.8: widest ss_cold swing} 1200 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -800 0 0 {name=M16 l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -830 0 1 {name=l27 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l28 sig_type=std_logic lab=in3_p}
C {devices/lab_pin.sym} 1160 -770 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -800 0 1 {name=l30 sig_type=std_logic lab=vss}
T {30 ps edges into 110 fF at tt} 1200 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -920 0 0 {name=C12 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -950 0 1 {name=l31 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1500 -890 0 1 {name=l32 sig_type=std_logic lab=drive_p}
T {0.3 pF: 1.48 V gate peak at ss, -40 C, 1.32 V} 1560 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 -720 0 0 {name=R13 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -750 0 1 {name=l33 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1500 -690 0 1 {name=l34 sig_type=std_logic lab=gate_bias}
T {3 kohm, 1.2 ns gate bias recovery} 1560 -730 0 0 0.25 0.25 {}
T {lo_n phase} 0 -480 0 0 0.3 0.3 {}
T {fed from lop, three inversions} 200 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 -360 0 0 {name=C21 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -390 0 1 {name=l35 sig_type=std_logic lab=input_n}
C {devices/lab_pin.sym} 40 -330 0 1 {name=l36 sig_type=std_logic lab=lop}
T {0.25 pF, 4 % loss into stage 1} 100 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 -160 0 0 {name=R21 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -190 0 1 {name=l37 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l38 sig_type=std_logic lab=input_n}
T {10 kohm from its own output: stage 1 sits at its own trip} 100 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -360 0 0 {name=M21 l=0.13u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -390 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l42 sig_type=std_logic lab=input_n}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l43 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {full swing into stage 2 at ss_cold} 480 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -240 0 0 {name=M22 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l45 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l46 sig_type=std_logic lab=input_n}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l47 sig_type=std_logic lab=foot_n}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l48 sig_type=std_logic lab=vss}
T {ratio 2: full swing into stage 2} 480 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -360 0 0 {name=M23 l=0.13u w=14u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -390 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l50 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l51 sig_type=std_logic lab=stage2_n}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {ratio 2.3: widest ss_cold swing} 840 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -240 0 0 {name=M24 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l53 sig_type=std_logic lab=stage2_n}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l54 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l56 sig_type=std_logic lab=vss}
T {stage 1 fan-out under 1 for speed} 840 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -360 0 0 {name=M25 l=0.13u w=16u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l58 sig_type=std_logic lab=in3_n}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l59 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {ratio 1.8: widest ss_cold swing} 1200 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -240 0 0 {name=M26 l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l61 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l62 sig_type=std_logic lab=in3_n}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -240 0 1 {name=l64 sig_type=std_logic lab=vss}
T {30 ps edges into 110 fF at tt} 1200 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -360 0 0 {name=C22 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -390 0 1 {name=l65 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l66 sig_type=std_logic lab=drive_n}
T {0.3 pF: 1.48 V gate peak at ss, -40 C, 1.32 V} 1560 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 -160 0 0 {name=R23 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -190 0 1 {name=l67 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l68 sig_type=std_logic lab=gate_bias}
T {3 kohm, 1.2 ns gate bias recovery} 1560 -170 0 0 0.25 0.25 {}
T {gate bias replica} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 220 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 250 0 1 {name=l71 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 440 220 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {80 uA, recharges both gates at LO start} 480 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 380 0 0 {name=M2 l=0.13u w=9u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 350 0 1 {name=l73 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 400 380 0 0 {name=l74 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 440 410 0 1 {name=l75 sig_type=std_logic lab=y_copy}
C {devices/lab_pin.sym} 440 380 0 1 {name=l76 sig_type=std_logic lab=vss}
T {switch replica at 9 uA/um: gate high level with 50 % drives} 480 370 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 380 0 0 {name=R1 w=1e-6 l=11.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 350 0 1 {name=l77 sig_type=std_logic lab=y_copy}
C {devices/lab_pin.sym} 40 410 0 1 {name=l78 sig_type=std_logic lab=vss}
T {3.1 kohm, 80 uA gives V_Y} 100 370 0 0 0.25 0.25 {}
T {LO-absent detector} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 1000 0 0 {name=C13 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 970 0 1 {name=lC13a sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 40 1030 0 1 {name=lC13b sig_type=std_logic lab=lon}
T {38 fF, 0.25 V of LO on M17} 100 990 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 40 1140 0 0 {name=R14 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 1110 0 1 {name=lR14a sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 40 1170 0 1 {name=lR14b sig_type=std_logic lab=sense_ref}
T {100 kohm, 4 ns, holds M17 at M5} 100 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 1280 0 0 {name=C23 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 1250 0 1 {name=lC23a sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 40 1310 0 1 {name=lC23b sig_type=std_logic lab=lop}
T {matches C13 on the other input} 100 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 40 1420 0 0 {name=R24 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 1390 0 1 {name=lR24a sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 40 1450 0 1 {name=lR24b sig_type=std_logic lab=sense_ref}
T {as R14} 100 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=M17 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=lM17a sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 400 1000 0 0 {name=lM17b sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 440 1030 0 1 {name=lM17c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1000 0 1 {name=lM17d sig_type=std_logic lab=vss}
T {1/4 of M5 at rest, pulls idle low with LO} 480 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1140 0 0 {name=M27 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1110 0 1 {name=lM27a sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 400 1140 0 0 {name=lM27b sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 440 1170 0 1 {name=lM27c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1140 0 1 {name=lM27d sig_type=std_logic lab=vss}
T {as M17, on the other half cycle} 480 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=M5 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1250 0 1 {name=lM5a sig_type=std_logic lab=sense_ref}
C {devices/lab_pin.sym} 400 1280 0 0 {name=lM5b sig_type=std_logic lab=sense_ref}
C {devices/lab_pin.sym} 440 1310 0 1 {name=lM5c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1280 0 1 {name=lM5d sig_type=std_logic lab=vss}
T {sense replica, four M17 fingers} 480 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1420 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 1 {name=lM6a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1420 0 0 {name=lM6b sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 1450 0 1 {name=lM6c sig_type=std_logic lab=sense_ref}
C {devices/lab_pin.sym} 440 1420 0 1 {name=lM6d sig_type=std_logic lab=vdd}
T {about 1.2 uA into M5} 480 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 1 {name=lM7a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1560 0 0 {name=lM7b sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 1590 0 1 {name=lM7c sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 440 1560 0 1 {name=lM7d sig_type=std_logic lab=vdd}
T {2x M6: 4x the resting M17 and M27 current} 480 1550 0 0 0.25 0.25 {}
T {power-down} 780 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -660 0 0 {name=M19 l=0.13u w=60u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -690 0 1 {name=l201 sig_type=std_logic lab=foot_p}
C {devices/lab_pin.sym} 400 -660 0 0 {name=l202 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 -630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -660 0 1 {name=l204 sig_type=std_logic lab=vss}
T {stage 1 footer: eight times M12, so the slow-corner swing holds} 480 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1040 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -1070 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -1040 0 0 {name=l206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 -1010 0 1 {name=l207 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 440 -1040 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {holds stage 1 high when off} 480 -1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=M29 l=0.13u w=60u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l209 sig_type=std_logic lab=foot_n}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l210 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l212 sig_type=std_logic lab=vss}
T {stage 1 footer: eight times M22, so the slow-corner swing holds} 480 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -480 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -510 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l214 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l215 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 440 -480 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {holds stage 1 high when off} 480 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 380 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 350 0 1 {name=l221 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 760 380 0 0 {name=l222 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 800 410 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 380 0 1 {name=l224 sig_type=std_logic lab=vss}
T {quad gates to vss through R13, R23 when off} 840 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 620 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 590 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 620 0 0 {name=l226 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 650 0 1 {name=l227 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 800 620 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {en inverter: M9, the feedback switches and the stage-3 clamps} 840 610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 740 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 710 0 1 {name=l229 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 760 740 0 0 {name=l230 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 770 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 740 0 1 {name=l232 sig_type=std_logic lab=vss}
T {half the PMOS width, trip near vdd/2} 840 730 0 0 0.25 0.25 {}
T {stage 3 coupling and self-bias} 1860 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -920 0 0 {name=C14 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -950 0 1 {name=lC14a sig_type=std_logic lab=in3_p}
C {devices/lab_pin.sym} 1900 -890 0 1 {name=lC14b sig_type=std_logic lab=stage2_p}
T {0.39 pF: stage 3 takes stage 2's swing without its offset} 1960 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -720 0 0 {name=R12 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -750 0 1 {name=lR12a sig_type=std_logic lab=in3_p}
C {devices/lab_pin.sym} 1900 -690 0 1 {name=lR12b sig_type=std_logic lab=fb_p}
T {10 kohm from drive_p: stage 3 sits at its own trip} 1960 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -920 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -950 0 1 {name=lM33a sig_type=std_logic lab=fb_p}
C {devices/lab_pin.sym} 2260 -920 0 0 {name=lM33b sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2300 -890 0 1 {name=lM33c sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 2300 -920 0 1 {name=lM33d sig_type=std_logic lab=vss}
T {feedback switch, opens R12 when off} 2340 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -800 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -830 0 1 {name=lM34a sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 2260 -800 0 0 {name=lM34b sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2300 -770 0 1 {name=lM34c sig_type=std_logic lab=fb_p}
C {devices/lab_pin.sym} 2300 -800 0 1 {name=lM34d sig_type=std_logic lab=vdd}
T {PMOS half of the switch: conducts near vdd/2 at ss} 2340 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -680 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -710 0 1 {name=lM18a sig_type=std_logic lab=in3_p}
C {devices/lab_pin.sym} 2260 -680 0 0 {name=lM18b sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2300 -650 0 1 {name=lM18c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -680 0 1 {name=lM18d sig_type=std_logic lab=vss}
T {LO absent: stage 3 input low, drive_p rests high} 2340 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -560 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -590 0 1 {name=lM32a sig_type=std_logic lab=in3_p}
C {devices/lab_pin.sym} 2260 -560 0 0 {name=lM32b sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=lM32c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -560 0 1 {name=lM32d sig_type=std_logic lab=vss}
T {off: stage 3 input low, no current with M33, M34 open} 2340 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -360 0 0 {name=C24 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -390 0 1 {name=lC24a sig_type=std_logic lab=in3_n}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=lC24b sig_type=std_logic lab=stage2_n}
T {as C14} 1960 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -160 0 0 {name=R22 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -190 0 1 {name=lR22a sig_type=std_logic lab=in3_n}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=lR22b sig_type=std_logic lab=fb_n}
T {as R12, from drive_n} 1960 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -360 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -390 0 1 {name=lM36a sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 2260 -360 0 0 {name=lM36b sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=lM36c sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 2300 -360 0 1 {name=lM36d sig_type=std_logic lab=vss}
T {as M33} 2340 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -240 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=lM37a sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 2260 -240 0 0 {name=lM37b sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2300 -210 0 1 {name=lM37c sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 2300 -240 0 1 {name=lM37d sig_type=std_logic lab=vdd}
T {as M34} 2340 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -120 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -150 0 1 {name=lM28a sig_type=std_logic lab=in3_n}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=lM28b sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2300 -90 0 1 {name=lM28c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -120 0 1 {name=lM28d sig_type=std_logic lab=vss}
T {LO absent: drive_n rests high} 2340 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=lM35a sig_type=std_logic lab=in3_n}
C {devices/lab_pin.sym} 2260 0 0 0 {name=lM35b sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2300 30 0 1 {name=lM35c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 0 0 1 {name=lM35d sig_type=std_logic lab=vss}
T {as M32} 2340 -10 0 0 0.25 0.25 {}
