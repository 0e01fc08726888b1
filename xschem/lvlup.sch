v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC level-up shifter: DVDD logic to AVDD, true and complement} -300 -440 0 0 0.4 0.4 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=q}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=qb}
C {iopin.sym} -300 -270 0 0 {name=p4 lab=off}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -300 -210 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=ab}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=avss}
T {DVDD inverter for the complement input;
2u/1u, it only drives the MN2 gate} -40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=xb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=avdd}
T {weak 1u/1u cross-coupled loads, so the
input pair wins the fight; they still
pull up within 4 ns at ss, 0 C} 380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 380 150 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 180 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 420 150 0 0 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MN2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l21 lab=x}
C {lab_pin.sym} 680 150 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 720 180 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 720 150 0 0 {name=l24 lab=avss}
T {input pair 10u in two fingers: 1.08 V of gate
at ss, 0 C leaves little overdrive; 3u still
flipped MP1/MP2 at 3.6 V and 1.5u did not} 380 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MDP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=q}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MDN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l29 lab=q}
C {lab_pin.sym} 980 150 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 1020 180 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 1020 150 0 0 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MDP2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 1280 0 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1320 30 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 1320 0 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=MDN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 1280 150 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1320 180 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 1320 150 0 0 {name=l40 lab=avss}
T {8u/4u drivers, one on each side so x and xb
see the same load; 200 fF in about 2 ns} 980 -140 0 0 0.2 0.2 {}
T {same as MDP1/MDN1} 1280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=x}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=off}
C {lab_pin.sym} 720 430 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=avss}
T {off pulls x low while DVDD is absent, so q is low and every
switch is open whatever state the latch held; it is
stronger than MP2 and draws nothing while DVDD is up} 760 360 0 0 0.2 0.2 {}
