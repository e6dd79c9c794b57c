v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=iramp}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vth}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=ready}
T {Beta multiplier} -20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=pbias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=vdd}
T {pbias unit, W 1u L 10u: 5 nA at IC
0.38} 50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l14 lab=vdd}
T {IC 0.38, 5 nA: L 10u keeps the
mirror within 1%} 450 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1[7:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=pbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 lab=degen}
C {devices/lab_pin.sym} 20 0 0 1 {name=l18 lab=vss}
T {K = 8 units, IC 0.021 each, 5 nA in
all: 69 mV across R1 at typ} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l22 lab=vss}
T {IC 0.17, 5 nA: VDS of 5.5 UT keeps
it saturated} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1[87:0] w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l23 lab=degen,degen[87:1]}
C {devices/lab_pin.sym} 0 230 0 0 {name=l24 lab=degen[87:1],vss}
T {88 segments of 158 kOhm at 37 C,
13.9 MOhm: 5 nA} 40 180 0 0 0.2 0.2 {}
T {Threshold} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP3[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=vth}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=vdd}
T {two pbias units, 10 nA at IC 0.38} 850 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 0 0 0 {name=R2[187:0] w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 lab=vth,vth[187:1]}
C {devices/lab_pin.sym} 820 30 0 0 {name=l34 lab=vth[187:1],vss}
T {188 segments of the R1 unit, 29.7
MOhm: 0.30 V at 10 nA} 860 -20 0 0 0.2 0.2 {}
T {Ramp current} 1380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP4[4:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l37 lab=vdd,ramp_a[3:0]}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l39 lab=ramp_a[3:0],iramp}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l40 lab=vdd}
T {five pbias units in series, 1 nA:
the 50u channel holds the current
within 0.1% over the 0.35 V ramp} 1450 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP5[4:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l41 lab=vdd,ramp_b[3:0]}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l43 lab=ramp_b[3:0],iramp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l44 lab=vdd}
T {second stack, 2 nA in all} 1450 -20 0 0 0.2 0.2 {}
T {Start-up} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP6 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 20 530 0 1 {name=l47 lab=kick}
C {devices/lab_pin.sym} 20 500 0 1 {name=l48 lab=vdd}
T {pbias unit: charges kick once the
loop runs, then carries nothing} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l50 lab=kick}
C {devices/lab_pin.sym} 420 530 0 1 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 lab=vdd}
T {injects 0.56 uA into nbias while
kick is low, and nothing once kick
reaches VDD} 450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 700 0 0 {name=C5 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l53 lab=kick}
C {devices/lab_pin.sym} 420 730 0 0 {name=l54 lab=vss}
T {0.18 pF, about ten times the gate of
MP7, so kick stays low while VDD
ramps} 460 680 0 0 0.2 0.2 {}
T {READY} 780 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MP8 l=15u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 820 530 0 1 {name=l57 lab=sense}
C {devices/lab_pin.sym} 820 500 0 1 {name=l58 lab=vdd}
T {7.4 nA from pbias, so that R3 drops
a fixed fraction of the multiplier's
PTAT drop at any resistor corner;
half as much lagged the drawn level
by 60 to 100 mV on the slow ramp} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MN3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l59 lab=sense}
C {devices/lab_pin.sym} 780 700 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 820 730 0 1 {name=l61 lab=ptat}
C {devices/lab_pin.sym} 820 700 0 1 {name=l62 lab=vss}
T {sets the brown-out level with R3:
takes MP8's current once VDD exceeds
its VGS plus n times the drop on R3.
At L 100u its VGS falls about
1.1 mV/K, which R3's PTAT drop,
raised by the body effect, cancels} 850 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=R3[75:0] w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l105 lab=ptat,ptat[75:1]}
C {devices/lab_pin.sym} 800 930 0 0 {name=l106 lab=ptat[75:1],vss}
T {76 segments of the R1 unit, 12
MOhm: 0.08 V at 7.4 nA; a segment
moves the level by about 1.3 mV} 840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MP9 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l64 lab=sense}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l65 lab=ok}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l66 lab=vdd}
T {sense sits 0.13 to 0.16 V above VSS
while VDD is good: thick oxide keeps
MN9 off there, and W/L 0.15 keeps
the crowbar current near 1 nA
while sense slews} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MN9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l67 lab=ok}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l68 lab=sense}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l70 lab=vss}
T {wide, so that ok falls soon after
sense rises} 1250 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l108 lab=ok}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l109 lab=vdd_low}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l110 lab=vdd}
T {raises the brown-out flag; weak
enough to let go of it soon after ok
rises, and strong enough to hold it
against MN4 at a 0.45 V supply} 1250 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MN4 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l111 lab=vdd_low}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l112 lab=nbias}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l114 lab=vss}
T {nbias sink, three times MN6's: holds
the flag at VSS, and MP11 still
raises it on a fast drop} 1250 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP10 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l72 lab=pbias}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l73 lab=delay}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l74 lab=vdd}
T {pbias unit: 5 nA into the delay
capacitor} 1650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 700 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l75 lab=delay}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l76 lab=vss}
T {0.5 pF: about 90 us from VSS to the
stage threshold} 1660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MP11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l77 lab=delay}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l79 lab=vdd_low}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l80 lab=vdd}
T {a fast VDD drop of more than about
0.3 V turns it on, and the charge of
delay then raises vdd_low at once} 2050 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l81 lab=delay}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l82 lab=vdd_low}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l84 lab=vss}
T {minimum L: holds delay at VSS down
to a 0.4 V supply, and leaks 10 pA
while off} 2050 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MP12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l86 lab=delay}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l87 lab=settled}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l88 lab=vdd}
T {off once delay is within about 0.2 V
of VDD} 2450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MN6 l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l89 lab=settled}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l92 lab=vss}
T {2.6 nA sink, which carries nothing
once READY is high} 2450 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 700 0 0 {name=MN7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l93 lab=settled}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l94 lab=ready}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l96 lab=vss}
T {hysteresis: snaps settled low once
READY rises, and loses to MP12 when
delay drops 0.4 V} 2850 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l98 lab=settled}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l99 lab=ready}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l100 lab=vdd}
T {output inverter} 3250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 700 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l101 lab=ready}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l102 lab=settled}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l104 lab=vss}
T {minimum L leaks 6 pA while off} 3250 680 0 0 0.2 0.2 {}
T {Holds} -20 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 1100 0 0 {name=C6 model=cap_cmim w=51.8e-6 l=51.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l121 lab=pbias}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l122 lab=vdd}
T {4 pF to VDD: pbias is drawn between
vdd shields and keeps 26 fF to VSS, so
a 240 mV supply edge leaves 2 to 3 mV
across the mirrors' VSG} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=C7 model=cap_cmim w=51.8e-6 l=51.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l123 lab=vth}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l124 lab=vss}
T {4 pF: with the 29.7 MOhm string V_TH
follows its current within 120 us, so a
supply edge just before a crossing barely
moves it (1 pF left 1.67 % at typ)} 460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1100 0 0 {name=MN10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l115 lab=sense}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l116 lab=sense}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l118 lab=vss}
T {clamps sense near 0.6 V during a
brown-out, so that it swings less
and the flag clears sooner on the
way up} 1650 1080 0 0 0.2 0.2 {}
