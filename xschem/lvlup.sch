v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC level-up shifter: DVDD logic to AVDD, true and complement} -300 -560 0 0 0.4 0.4 {}
T {DVDD inverter for the complement input;
2u/1u, it only drives the MN2 gate} 80 160 0 0 0.2 0.2 {}
T {weak 1u/1u cross-coupled loads, so the
input pair wins the fight; they still
pull up within 4 ns at ss, 0 C} 480 -440 0 0 0.2 0.2 {}
T {input pair 10u in two fingers: 1.08 V of gate
at ss, 0 C leaves little overdrive; 3u still
flipped MP1/MP2 at 3.6 V and 1.5u did not} 480 330 0 0 0.2 0.2 {}
T {off pulls x low while DVDD is absent, so q is low and every
switch is open whatever state the latch held; it is
stronger than MP2 and draws nothing while DVDD is up} 480 420 0 0 0.2 0.2 {}
T {8u/4u drivers, one on each side so x and xb
see the same load; 200 fF in about 2 ns} 1160 -440 0 0 0.2 0.2 {}
T {same as MDP1/MDN1} 1460 -360 0 0 0.2 0.2 {}
N -300 -300 460 -300 {}
N 460 -300 500 -300 {}
N 500 -300 900 -300 {}
N 900 -300 940 -300 {}
N 940 -300 1220 -300 {}
N 1220 -300 1260 -300 {}
N 1260 -300 1520 -300 {}
N 1520 -300 1560 -300 {}
N -300 300 20 300 {}
N 20 300 60 300 {}
N 60 300 500 300 {}
N 500 300 540 300 {}
N 540 300 560 300 {}
N 560 300 600 300 {}
N 600 300 900 300 {}
N 900 300 940 300 {}
N 940 300 1220 300 {}
N 1220 300 1260 300 {}
N 1260 300 1520 300 {}
N 1520 300 1560 300 {}
N -300 -200 20 -200 {}
N 20 -200 60 -200 {}
N 20 -130 20 -200 {}
N 20 -100 60 -100 {}
N 60 -100 60 -200 {}
N 20 130 20 300 {}
N 20 100 60 100 {}
N 60 100 60 300 {}
N -300 0 -60 0 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 0 {}
N -60 0 -60 100 {}
N -60 100 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 300 0 {}
N 300 0 400 0 {}
N 400 0 400 100 {}
N 400 100 460 100 {}
N 500 -180 500 -300 {}
N 500 -150 460 -150 {}
N 460 -150 460 -300 {}
N 900 -180 900 -300 {}
N 900 -150 940 -150 {}
N 940 -150 940 -300 {}
N 540 -150 580 -150 {}
N 580 -150 580 -40 {}
N 580 -40 900 -40 {}
N 860 -150 820 -150 {}
N 820 -150 820 -70 {}
N 820 -70 500 -70 {}
N 500 -120 500 -70 {}
N 500 -70 500 0 {}
N 500 0 500 70 {}
N 500 0 600 0 {}
N 600 0 600 170 {}
N 500 130 500 300 {}
N 500 100 540 100 {}
N 540 100 540 300 {}
N 600 230 600 300 {}
N 600 200 560 200 {}
N 560 200 560 300 {}
N 640 200 700 200 {}
N 900 -120 900 -40 {}
N 900 -40 900 0 {}
N 900 0 900 70 {}
N 900 130 900 300 {}
N 900 100 940 100 {}
N 940 100 940 300 {}
N 820 100 860 100 {}
N 900 0 1000 0 {}
N 1000 0 1160 0 {}
N 1220 -130 1220 -300 {}
N 1220 -100 1260 -100 {}
N 1260 -100 1260 -300 {}
N 1220 130 1220 300 {}
N 1220 100 1260 100 {}
N 1260 100 1260 300 {}
N 1180 -100 1160 -100 {}
N 1160 -100 1160 0 {}
N 1160 0 1160 100 {}
N 1160 100 1180 100 {}
N 1220 -70 1220 0 {}
N 1220 0 1220 70 {}
N 1220 0 1320 0 {}
N 1520 -130 1520 -300 {}
N 1520 -100 1560 -100 {}
N 1560 -100 1560 -300 {}
N 1520 130 1520 300 {}
N 1520 100 1560 100 {}
N 1560 100 1560 300 {}
N 1480 -100 1460 -100 {}
N 1460 -100 1460 0 {}
N 1460 0 1460 100 {}
N 1460 100 1480 100 {}
N 1400 0 1460 0 {}
N 1520 -70 1520 0 {}
N 1520 0 1520 70 {}
N 1520 0 1640 0 {}
C {iopin.sym} -300 0 2 0 {name=p1 lab=a}
C {iopin.sym} 1320 0 0 0 {name=p2 lab=q}
C {iopin.sym} 1640 0 0 0 {name=p3 lab=qb}
C {iopin.sym} 700 200 0 0 {name=p4 lab=off}
C {iopin.sym} -300 -200 2 0 {name=p5 lab=dvdd}
C {iopin.sym} -300 -300 2 0 {name=p6 lab=avdd}
C {iopin.sym} -300 300 2 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -150 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -150 0 1 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=MN2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MDP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MDN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MDP2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MDN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 1 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 0 0 0 {name=l1 lab=ab}
C {lab_pin.sym} 820 100 0 0 {name=l2 lab=a}
C {lab_wire.sym} 500 0 0 0 {name=l3 lab=x}
C {lab_wire.sym} 1000 0 0 0 {name=l4 lab=xb}
C {lab_pin.sym} 1400 0 0 0 {name=l5 lab=x}
