v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ramp}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=trim4}
C {sg13g2_pr/cap_cmim.sym} 0 -1100 0 0 {name=CB_0 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1130 0 1 {name=lb0_top lab=vss}
C {devices/lab_pin.sym} 0 -1070 0 1 {name=lb0_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 40 -1100 0 0 {name=CB_1 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -1130 0 1 {name=lb1_top lab=vss}
C {devices/lab_pin.sym} 40 -1070 0 1 {name=lb1_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 80 -1100 0 0 {name=CB_2 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -1130 0 1 {name=lb2_top lab=vss}
C {devices/lab_pin.sym} 80 -1070 0 1 {name=lb2_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 120 -1100 0 0 {name=CB_3 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1130 0 1 {name=lb3_top lab=vss}
C {devices/lab_pin.sym} 120 -1070 0 1 {name=lb3_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 160 -1100 0 0 {name=CB_4 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -1130 0 1 {name=lb4_top lab=vss}
C {devices/lab_pin.sym} 160 -1070 0 1 {name=lb4_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 200 -1100 0 0 {name=CB_5 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1130 0 1 {name=lb5_top lab=vss}
C {devices/lab_pin.sym} 200 -1070 0 1 {name=lb5_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 240 -1100 0 0 {name=CB_6 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -1130 0 1 {name=lb6_top lab=vss}
C {devices/lab_pin.sym} 240 -1070 0 1 {name=lb6_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 280 -1100 0 0 {name=CB_7 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1130 0 1 {name=lb7_top lab=vss}
C {devices/lab_pin.sym} 280 -1070 0 1 {name=lb7_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 320 -1100 0 0 {name=CB_8 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=lb8_top lab=vss}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=lb8_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 0 -1020 0 0 {name=CB_9 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1050 0 1 {name=lb9_top lab=vss}
C {devices/lab_pin.sym} 0 -990 0 1 {name=lb9_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 40 -1020 0 0 {name=CB_10 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -1050 0 1 {name=lb10_top lab=vss}
C {devices/lab_pin.sym} 40 -990 0 1 {name=lb10_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 80 -1020 0 0 {name=CB_11 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -1050 0 1 {name=lb11_top lab=vss}
C {devices/lab_pin.sym} 80 -990 0 1 {name=lb11_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 120 -1020 0 0 {name=CB_12 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1050 0 1 {name=lb12_top lab=vss}
C {devices/lab_pin.sym} 120 -990 0 1 {name=lb12_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 160 -1020 0 0 {name=CB_13 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -1050 0 1 {name=lb13_top lab=vss}
C {devices/lab_pin.sym} 160 -990 0 1 {name=lb13_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 200 -1020 0 0 {name=CB_14 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1050 0 1 {name=lb14_top lab=vss}
C {devices/lab_pin.sym} 200 -990 0 1 {name=lb14_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 240 -1020 0 0 {name=CB_15 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -1050 0 1 {name=lb15_top lab=vss}
C {devices/lab_pin.sym} 240 -990 0 1 {name=lb15_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 280 -1020 0 0 {name=CB_16 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1050 0 1 {name=lb16_top lab=vss}
C {devices/lab_pin.sym} 280 -990 0 1 {name=lb16_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 320 -1020 0 0 {name=CB_17 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=lb17_top lab=vss}
C {devices/lab_pin.sym} 320 -990 0 1 {name=lb17_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 0 -940 0 0 {name=CB_18 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -970 0 1 {name=lb18_top lab=vss}
C {devices/lab_pin.sym} 0 -910 0 1 {name=lb18_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 40 -940 0 0 {name=CB_19 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -970 0 1 {name=lb19_top lab=vss}
C {devices/lab_pin.sym} 40 -910 0 1 {name=lb19_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 80 -940 0 0 {name=CB_20 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -970 0 1 {name=lb20_top lab=vss}
C {devices/lab_pin.sym} 80 -910 0 1 {name=lb20_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 120 -940 0 0 {name=CB_21 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -970 0 1 {name=lb21_top lab=vss}
C {devices/lab_pin.sym} 120 -910 0 1 {name=lb21_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 160 -940 0 0 {name=CB_22 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -970 0 1 {name=lb22_top lab=vss}
C {devices/lab_pin.sym} 160 -910 0 1 {name=lb22_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 200 -940 0 0 {name=CB_23 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -970 0 1 {name=lb23_top lab=vss}
C {devices/lab_pin.sym} 200 -910 0 1 {name=lb23_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 240 -940 0 0 {name=CB_24 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -970 0 1 {name=lb24_top lab=vss}
C {devices/lab_pin.sym} 240 -910 0 1 {name=lb24_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 280 -940 0 0 {name=CB_25 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -970 0 1 {name=lb25_top lab=vss}
C {devices/lab_pin.sym} 280 -910 0 1 {name=lb25_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 320 -940 0 0 {name=CB_26 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -970 0 1 {name=lb26_top lab=vss}
C {devices/lab_pin.sym} 320 -910 0 1 {name=lb26_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 0 -860 0 0 {name=CB_27 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -890 0 1 {name=lb27_top lab=vss}
C {devices/lab_pin.sym} 0 -830 0 1 {name=lb27_bottom lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 40 -860 0 0 {name=CB_28 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -890 0 1 {name=lb28_top lab=vss}
C {devices/lab_pin.sym} 40 -830 0 1 {name=lb28_bottom lab=ramp}
T {1.83 pF in 29 trim units: the code-16 ramp capacitance less the off-switch gates, comparator, delay terms and the drawn array's own wiring, which puts 0.20 pF between ramp and vss in the extracted cell} 400 -1100 0 0 0.2 0.2 {}
T {base units have their top plate on vss, so every unit of the array has its bottom plate on the ramp} 400 -1060 0 0 0.2 0.2 {}
T {unit 63.2 fF less one MOFF0 gate gives 1.75% of the code-16 period; bottom plate (larger parasitic) on the ramp} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CU0_0 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l3 lab=plate0}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l4 lab=ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MON0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l5 lab=plate0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l6 lab=trim0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l8 lab=vss}
T {hv 0.3u/2u: 0.12 pA at fast_hot and 0.3 V, 100 kOhm at slow_cold} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MOFF0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l9 lab=plate0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l10 lab=trim0_b}
C {devices/lab_pin.sym} 20 550 0 1 {name=l11 lab=ramp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l12 lab=vss}
T {off cell: plate tied to the ramp, so it holds no charge; L doubles with each bit because its gate loads the ramp while on} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MIP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l14 lab=trim0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 lab=trim0_b}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 710 0 1 {name=l17 lab=trim0_b}
C {devices/lab_pin.sym} -20 740 0 0 {name=l18 lab=trim0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 740 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CU1_0 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l21 lab=plate1}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l22 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 340 -400 0 0 {name=CU1_1 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -430 0 1 {name=l23 lab=plate1}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l24 lab=ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MON1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 lab=plate1}
C {devices/lab_pin.sym} 280 400 0 1 {name=l26 lab=trim1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
T {on: plate to vss} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=MOFF1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l29 lab=plate1}
C {devices/lab_pin.sym} 280 520 0 1 {name=l30 lab=trim1_b}
C {devices/lab_pin.sym} 320 550 0 1 {name=l31 lab=ramp}
C {devices/lab_pin.sym} 320 520 0 1 {name=l32 lab=vss}
T {L 4u: gate load on the ramp in proportion to the bit} 360 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MIP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 280 660 0 1 {name=l34 lab=trim1}
C {devices/lab_pin.sym} 320 690 0 1 {name=l35 lab=trim1_b}
C {devices/lab_pin.sym} 320 660 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 740 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 710 0 1 {name=l37 lab=trim1_b}
C {devices/lab_pin.sym} 280 740 0 1 {name=l38 lab=trim1}
C {devices/lab_pin.sym} 320 770 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 740 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CU2_0 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l41 lab=plate2}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l42 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 640 -400 0 0 {name=CU2_1 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l43 lab=plate2}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l44 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 680 -400 0 0 {name=CU2_2 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l45 lab=plate2}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l46 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 720 -400 0 0 {name=CU2_3 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l47 lab=plate2}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l48 lab=ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MON2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l49 lab=plate2}
C {devices/lab_pin.sym} 580 400 0 1 {name=l50 lab=trim2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l52 lab=vss}
T {on: plate to vss} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MOFF2 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l53 lab=plate2}
C {devices/lab_pin.sym} 580 520 0 1 {name=l54 lab=trim2_b}
C {devices/lab_pin.sym} 620 550 0 1 {name=l55 lab=ramp}
C {devices/lab_pin.sym} 620 520 0 1 {name=l56 lab=vss}
T {L 8u: gate load on the ramp in proportion to the bit} 660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MIP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 660 0 1 {name=l58 lab=trim2}
C {devices/lab_pin.sym} 620 690 0 1 {name=l59 lab=trim2_b}
C {devices/lab_pin.sym} 620 660 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 710 0 1 {name=l61 lab=trim2_b}
C {devices/lab_pin.sym} 580 740 0 1 {name=l62 lab=trim2}
C {devices/lab_pin.sym} 620 770 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 740 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CU3_0 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l65 lab=plate3}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l66 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 940 -400 0 0 {name=CU3_1 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l67 lab=plate3}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l68 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 980 -400 0 0 {name=CU3_2 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -430 0 1 {name=l69 lab=plate3}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l70 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1020 -400 0 0 {name=CU3_3 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l71 lab=plate3}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l72 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 900 -320 0 0 {name=CU3_4 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l73 lab=plate3}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l74 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 940 -320 0 0 {name=CU3_5 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l75 lab=plate3}
C {devices/lab_pin.sym} 940 -290 0 1 {name=l76 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 980 -320 0 0 {name=CU3_6 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l77 lab=plate3}
C {devices/lab_pin.sym} 980 -290 0 1 {name=l78 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1020 -320 0 0 {name=CU3_7 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l79 lab=plate3}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l80 lab=ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MON3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l81 lab=plate3}
C {devices/lab_pin.sym} 880 400 0 1 {name=l82 lab=trim3}
C {devices/lab_pin.sym} 920 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l84 lab=vss}
T {on: plate to vss} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MOFF3 l=16u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l85 lab=plate3}
C {devices/lab_pin.sym} 880 520 0 1 {name=l86 lab=trim3_b}
C {devices/lab_pin.sym} 920 550 0 1 {name=l87 lab=ramp}
C {devices/lab_pin.sym} 920 520 0 1 {name=l88 lab=vss}
T {L 16u: gate load on the ramp in proportion to the bit} 960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MIP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 880 660 0 1 {name=l90 lab=trim3}
C {devices/lab_pin.sym} 920 690 0 1 {name=l91 lab=trim3_b}
C {devices/lab_pin.sym} 920 660 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 740 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 710 0 1 {name=l93 lab=trim3_b}
C {devices/lab_pin.sym} 880 740 0 1 {name=l94 lab=trim3}
C {devices/lab_pin.sym} 920 770 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 740 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CU4_0 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l97 lab=plate4}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l98 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1240 -400 0 0 {name=CU4_1 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -430 0 1 {name=l99 lab=plate4}
C {devices/lab_pin.sym} 1240 -370 0 1 {name=l100 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1280 -400 0 0 {name=CU4_2 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l101 lab=plate4}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l102 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1320 -400 0 0 {name=CU4_3 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l103 lab=plate4}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l104 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1200 -320 0 0 {name=CU4_4 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l105 lab=plate4}
C {devices/lab_pin.sym} 1200 -290 0 1 {name=l106 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1240 -320 0 0 {name=CU4_5 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l107 lab=plate4}
C {devices/lab_pin.sym} 1240 -290 0 1 {name=l108 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1280 -320 0 0 {name=CU4_6 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l109 lab=plate4}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l110 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1320 -320 0 0 {name=CU4_7 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l111 lab=plate4}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l112 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1200 -240 0 0 {name=CU4_8 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l113 lab=plate4}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l114 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1240 -240 0 0 {name=CU4_9 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l115 lab=plate4}
C {devices/lab_pin.sym} 1240 -210 0 1 {name=l116 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1280 -240 0 0 {name=CU4_10 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l117 lab=plate4}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l118 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1320 -240 0 0 {name=CU4_11 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l119 lab=plate4}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l120 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1200 -160 0 0 {name=CU4_12 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l121 lab=plate4}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l122 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1240 -160 0 0 {name=CU4_13 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -190 0 1 {name=l123 lab=plate4}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=l124 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1280 -160 0 0 {name=CU4_14 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -190 0 1 {name=l125 lab=plate4}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l126 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 1320 -160 0 0 {name=CU4_15 model=cap_cmim w=6.44u l=6.44u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l127 lab=plate4}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l128 lab=ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MON4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l129 lab=plate4}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l130 lab=trim4}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l132 lab=vss}
T {on: plate to vss} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MOFF4 l=32u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l133 lab=plate4}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l134 lab=trim4_b}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l135 lab=ramp}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l136 lab=vss}
T {L 32u: gate load on the ramp in proportion to the bit} 1260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MIP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1180 660 0 1 {name=l138 lab=trim4}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l139 lab=trim4_b}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 710 0 1 {name=l141 lab=trim4_b}
C {devices/lab_pin.sym} 1180 740 0 1 {name=l142 lab=trim4}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l144 lab=vss}
T {trim_b inverters: minimum size, static} 0 900 0 0 0.2 0.2 {}
