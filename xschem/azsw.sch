v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/azsw_sch.tcl; edit that script, not this file} -400 -620 0 0 0.25 0.25 {}
T {UMBIC auto-zero switches S_azn and S_azx with half-size dummies} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=n}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=x}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=vint}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=azn}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=azn_b}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=azx}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=azx_b}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=avdd}
C {iopin.sym} -400 -210 0 0 {name=p10 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNN l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=azn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {S_azn NMOS, two 2 um fingers; N only needs
a few kOhm against 90 pF} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MNP l=0.5u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=azn_b}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=avdd}
T {S_azn PMOS, small because its well junction
leaks most at 85 C} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNND l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=n}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=azn_b}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=n}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=avss}
T {dummy on N, one finger of MNN} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MNPD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l13 lab=n}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=azn}
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=n}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=avdd}
T {dummy on N, one finger of MNP} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MXN l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=x}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=azx}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=vint}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=avss}
T {S_azx NMOS, two 3 um fingers for about 0.7 kOhm
at VCM (1.2 kOhm at ss, 85 C)} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MXP l=0.5u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l21 lab=x}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=azx_b}
C {lab_pin.sym} 20 670 0 0 {name=l23 lab=vint}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=avdd}
T {S_azx PMOS, kept small for leakage on X} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MXND l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l25 lab=x}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=azx_b}
C {lab_pin.sym} 420 530 0 0 {name=l27 lab=x}
C {lab_pin.sym} 420 500 0 0 {name=l28 lab=avss}
T {dummy on X, one finger of MXN so that the edges match} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MXPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l29 lab=x}
C {lab_pin.sym} 380 700 0 0 {name=l30 lab=azx}
C {lab_pin.sym} 420 670 0 0 {name=l31 lab=x}
C {lab_pin.sym} 420 700 0 0 {name=l32 lab=avdd}
T {dummy on X, one finger of MXP} 460 660 0 0 0.2 0.2 {}
