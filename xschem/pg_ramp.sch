v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ramp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=cmp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=clk}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ramp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {hv 0.6u/1u: 0.35 pA at fast_hot, 30 kOhm at slow_cold, so 3.4 pF empties in 100 ns} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MLIM l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=limit}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {IC 0.38, 3 nA: caps the first stage's crowbar current while cmp slews} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 lab=limit}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l10 lab=cmp}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=slow}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=slow}
C {devices/lab_pin.sym} 280 60 0 1 {name=l14 lab=cmp}
C {devices/lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=CT model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l17 lab=slow}
C {devices/lab_pin.sym} 500 90 0 1 {name=l18 lab=clock_b}
T {10 fF to clock_b, not vss: the falling clock_b kicks slow to 0 V, so each reset lasts
slow's whole recharge at 3 nA (about 5 us at typ), however briefly cmp was high.
Returned to vss, a short reset at fast_hot left the ramp 17 mV up and moved the period 3.4 % over the supply} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MP2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l20 lab=slow}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=sharp}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l22 lab=vdd}
T {L 4u: weak stage keeps the crowbar of the slow edge small} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MN2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 lab=sharp}
C {devices/lab_pin.sym} 680 60 0 1 {name=l24 lab=slow}
C {devices/lab_pin.sym} 720 90 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 1 {name=l28 lab=sharp}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l29 lab=clock_b}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l31 lab=clock_b}
C {devices/lab_pin.sym} 880 60 0 1 {name=l32 lab=sharp}
C {devices/lab_pin.sym} 920 90 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l36 lab=clock_b}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l37 lab=clk}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l38 lab=vdd}
T {drives about 30 fF of flip-flop clock pins plus wire} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l39 lab=clk}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l40 lab=clock_b}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l44 lab=clock_b}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l45 lab=reset}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l47 lab=reset}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l48 lab=clock_b}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l50 lab=vss}
