v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=electrode}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=p4 lab=electrode}
C {devices/lab_pin.sym} 0 -70 0 1 {name=p5 lab=drain}
T {2 kOhm at typ, on the drain side so that it takes nothing from the gate drive} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 30 0 0 {name=M1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 0 0 1 {name=p6 lab=drain}
C {devices/lab_pin.sym} -40 30 0 0 {name=p7 lab=en}
C {devices/lab_pin.sym} 0 60 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 0 30 0 1 {name=p9 lab=vss}
T {W 200u: 46 Ohm at ss, 70 C with a 1.08 V gate} 50 10 0 0 0.2 0.2 {}
