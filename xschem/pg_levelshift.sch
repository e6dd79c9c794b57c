v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=vstim}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=in}
C {devices/opin.sym} -600 -220 0 0 {name=p5 lab=gate}
T {Core inverter} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -270 0 1 {name=p6 lab=in_n}
C {devices/lab_pin.sym} -420 -300 0 0 {name=p7 lab=in}
C {devices/lab_pin.sym} -380 -330 0 1 {name=p8 lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 1 {name=p9 lab=vdd}
T {Complement for the latch, leakage only when static} -330 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=p10 lab=in_n}
C {devices/lab_pin.sym} -420 -200 0 0 {name=p11 lab=in}
C {devices/lab_pin.sym} -380 -170 0 1 {name=p12 lab=vss}
C {devices/lab_pin.sym} -380 -200 0 1 {name=p13 lab=vss}
T {Cross-coupled latch} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p14 lab=latch_n}
C {devices/lab_pin.sym} 180 -300 0 0 {name=p15 lab=latch}
C {devices/lab_pin.sym} 220 -330 0 1 {name=p16 lab=vstim}
C {devices/lab_pin.sym} 220 -300 0 1 {name=p17 lab=vstim}
T {L 2u: weak load, so M6 turns the latch off with VDD near 0.65 V at slow_cold. L 4u slowed the whole circuit tenfold} 270 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p18 lab=latch}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p19 lab=latch_n}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p20 lab=vstim}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p21 lab=vstim}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p22 lab=latch_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=p23 lab=in}
C {devices/lab_pin.sym} 220 130 0 1 {name=p24 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=p25 lab=vss}
T {W 2u: sinks several times the load current at 1.08 V gate drive} 270 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W 4u: overpowers M4 with VDD near 0.65 V at slow_cold once PULSE has fallen} 270 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 1 {name=p26 lab=latch}
C {devices/lab_pin.sym} 180 300 0 0 {name=p27 lab=in_n}
C {devices/lab_pin.sym} 220 330 0 1 {name=p28 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=p29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=p30 lab=vstim}
C {devices/lab_pin.sym} 600 -270 0 1 {name=p31 lab=latch_n}
T {37 fF: lifts latch_n with VSTIM, so the latch powers up off} 670 -320 0 0 0.2 0.2 {}
T {Supply detector} 900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M7 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=p32 lab=detect}
C {devices/lab_pin.sym} 880 -300 0 0 {name=p33 lab=gate}
C {devices/lab_pin.sym} 920 -330 0 1 {name=p34 lab=vstim}
C {devices/lab_pin.sym} 920 -300 0 1 {name=p35 lab=vstim}
T {L 80u: about 0.4 uA, drawn only while the pass gate is low. L 8u to 40u slowed the whole circuit up to tenfold} 970 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=M8 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=p36 lab=detect}
C {devices/lab_pin.sym} 880 -100 0 0 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=p39 lab=vss}
T {W 0.3u L 3u: M7 outpulls it below about 0.85 V at slow_cold, so the hold overlaps the turn-off} 970 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=p40 lab=latch}
C {devices/lab_pin.sym} 880 100 0 0 {name=p41 lab=detect}
C {devices/lab_pin.sym} 920 130 0 1 {name=p42 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=p43 lab=vss}
T {Forces the latch off while detect is high} 970 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=p44 lab=vstim}
C {devices/lab_pin.sym} 900 330 0 1 {name=p45 lab=detect}
T {37 fF: detect follows VSTIM while VDD is still at 0} 970 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=p70 lab=detect}
C {devices/lab_pin.sym} 900 530 0 1 {name=p71 lab=vss}
T {37 fF: halves the kick of M7's channel onto detect, which tripped the weak M8 as a dip began at fast_hot} 970 480 0 0 0.2 0.2 {}
T {Pass gate driver} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=p46 lab=drive1}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=p47 lab=latch}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=p48 lab=vstim}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=p49 lab=vstim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=p50 lab=drive1}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=p51 lab=latch}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M12 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=p54 lab=drive2}
C {devices/lab_pin.sym} 1480 100 0 0 {name=p55 lab=drive1}
C {devices/lab_pin.sym} 1520 70 0 1 {name=p56 lab=vstim}
C {devices/lab_pin.sym} 1520 100 0 1 {name=p57 lab=vstim}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=p58 lab=drive2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=p59 lab=drive1}
C {devices/lab_pin.sym} 1520 330 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=p61 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=M14 l=0.45u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 1 {name=p62 lab=gate}
C {devices/lab_pin.sym} 1480 500 0 0 {name=p63 lab=drive2}
C {devices/lab_pin.sym} 1520 470 0 1 {name=p64 lab=vstim}
C {devices/lab_pin.sym} 1520 500 0 1 {name=p65 lab=vstim}
T {W 10u: pass gate edges of a few ns, far inside the budget} 1570 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=M15 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=p66 lab=gate}
C {devices/lab_pin.sym} 1480 700 0 0 {name=p67 lab=drive2}
C {devices/lab_pin.sym} 1520 730 0 1 {name=p68 lab=vss}
C {devices/lab_pin.sym} 1520 700 0 1 {name=p69 lab=vss}
