v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vstim}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=electrode}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=640u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=p4 lab=electrode}
C {devices/lab_pin.sym} -20 0 0 0 {name=p5 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p6 lab=vstim}
C {devices/lab_pin.sym} 20 0 0 1 {name=p7 lab=vstim}
T {W 640u: 12.3 Ohm at ss, 70 C, 3.0 V, and 8.4 nA off leakage at ff, 70 C, 3.6 V} 70 -20 0 0 0.2 0.2 {}
