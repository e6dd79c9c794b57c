v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {IC 0.38, 5 nA: tail copy of the pbias mirror, L 10u for a high output resistance} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l7 lab=mirror}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l8 lab=vdd}
T {IC 0.076, 2.5 nA: gm/ID near 30; 4 um2 keeps the pair's share of the offset sigma at 1.6 mV, and its small gate
keeps the tail's recovery after a reset off the ramp. Body at vdd lifts the tail above the hv mirror} -140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l10 lab=inp}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l11 lab=stage1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l12 lab=vdd}
T {IC 0.076, 2.5 nA: matched to MA, in the vdd well} 260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 50 0 0 {name=MC l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 20 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} -220 50 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} -180 80 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 50 0 0 {name=l16 lab=vss}
T {IC 0.097, 2.5 nA: hv for a gate voltage near 0.47 V, so MD stays saturated at 70 C
(an lv mirror sat at 50 mV and cut the first stage's gain to 3); 24 um2 holds its share of the offset sigma to 2.0 mV} -140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 50 0 0 {name=MD l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l17 lab=stage1}
C {devices/lab_pin.sym} 180 50 0 1 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 220 80 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 50 0 1 {name=l20 lab=vss}
T {IC 0.097, 2.5 nA: matched to MC} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=ME l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 580 50 0 1 {name=l22 lab=stage1}
C {devices/lab_pin.sym} 620 80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 50 0 1 {name=l24 lab=vss}
T {IC 0.065, 5 nA: W/L twice MC's, so ME matches MF's 5 nA with stage1 at the mirror voltage
and the trip point carries no systematic offset; small gate keeps stage1 fast} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MF l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l28 lab=vdd}
T {IC 0.38, 5 nA: current-source load of the second stage} 660 -160 0 0 0.2 0.2 {}
