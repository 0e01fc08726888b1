v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC auto-zero switches S_azn and S_azx, with half-size dummies on N and X} -300 -400 0 0 0.4 0.4 {}
T {small, because its well
junction leaks most at 85 C} 20 -250 0 0 0.2 0.2 {}
T {two 2 um fingers, since N
needs only a few kOhm
against 90 pF} 20 170 0 0 0.2 0.2 {}
T {dummy, one
finger of MNP} 220 -250 0 0 0.2 0.2 {}
T {dummy, one
finger of MNN} 220 170 0 0 0.2 0.2 {}
T {kept small for
low leakage on X} 820 -250 0 0 0.2 0.2 {}
T {two 3 um fingers for about
0.7 kOhm at VCM, 1.2 kOhm
at ss and 85 C} 820 170 0 0 0.2 0.2 {}
T {dummy, one
finger of MXP} 1020 -250 0 0 0.2 0.2 {}
T {dummy, one finger
of MXN, so that the
edges match} 1020 170 0 0 0.2 0.2 {}
N -300 -280 0 -280 {}
N 0 -280 200 -280 {}
N 200 -280 800 -280 {}
N 800 -280 1000 -280 {}
N -300 280 0 280 {}
N 0 280 200 280 {}
N 200 280 800 280 {}
N 800 280 1000 280 {}
N 0 -100 0 -280 {}
N 200 -100 200 -280 {}
N 800 -100 800 -280 {}
N 1000 -100 1000 -280 {}
N 0 100 0 280 {}
N 200 100 200 280 {}
N 800 100 800 280 {}
N 1000 100 1000 280 {}
N -300 0 -100 0 {}
N -30 -100 -100 -100 {}
N -100 -100 -100 0 {}
N -100 0 -100 100 {}
N -100 100 -30 100 {}
N 30 -100 100 -100 {}
N 100 -100 170 -100 {}
N 100 -100 100 0 {}
N 100 0 100 100 {}
N 30 100 100 100 {}
N 100 100 170 100 {}
N 230 -100 300 -100 {}
N 300 -100 300 0 {}
N 300 0 300 100 {}
N 230 100 300 100 {}
N 100 0 300 0 {}
N 300 0 400 0 {}
N 600 0 700 0 {}
N 770 -100 700 -100 {}
N 700 -100 700 0 {}
N 700 0 700 100 {}
N 700 100 770 100 {}
N 830 -100 900 -100 {}
N 900 -100 970 -100 {}
N 900 -100 900 0 {}
N 900 0 900 100 {}
N 830 100 900 100 {}
N 900 100 970 100 {}
N 1030 -100 1100 -100 {}
N 1100 -100 1100 0 {}
N 1100 0 1100 100 {}
N 1030 100 1100 100 {}
N 900 0 1100 0 {}
N 1100 0 1200 0 {}
N 0 -60 0 -30 {}
N 0 60 0 30 {}
N 200 -60 200 -30 {}
N 200 60 200 30 {}
N 800 -60 800 -30 {}
N 800 60 800 30 {}
N 1000 -60 1000 -30 {}
N 1000 60 1000 30 {}
C {iopin.sym} 400 0 0 0 {name=p1 lab=n}
C {iopin.sym} 1200 0 0 0 {name=p2 lab=x}
C {iopin.sym} 600 0 2 0 {name=p3 lab=vint}
C {iopin.sym} -300 0 2 0 {name=p4 lab=vcm}
C {iopin.sym} -300 380 2 0 {name=p5 lab=azn}
C {iopin.sym} -300 420 2 0 {name=p6 lab=azn_b}
C {iopin.sym} -300 460 2 0 {name=p7 lab=azx}
C {iopin.sym} -300 500 2 0 {name=p8 lab=azx_b}
C {iopin.sym} -300 -280 2 0 {name=p9 lab=avdd}
C {iopin.sym} -300 280 2 0 {name=p10 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 1 0 {name=MNN l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 3 0 {name=MNP l=0.5u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 1 0 {name=MNND l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 3 0 {name=MNPD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 1 0 {name=MXN l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -80 3 0 {name=MXP l=0.5u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 80 1 0 {name=MXND l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -80 3 0 {name=MXPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=azn_b}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=azn}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=azn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=azn_b}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=azx_b}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=azx}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=azx}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=azx_b}
