v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC bias: 10 uA reference diode and the latch bias VB} -300 -460 0 0 0.4 0.4 {}
T {unit mirror device, 10 uA per 4u/2u;
long L for matching and output resistance} -280 170 0 0 0.2 0.2 {}
T {about 100 kOhm, with C0 a 100 ns filter
that keeps mirror gate kicks off the input} 100 -80 0 0 0.2 0.2 {}
T {1 pF on vbn against switching kicks} 430 130 0 0 0.2 0.2 {}
T {vbo, the op-amp's own branch: about 1 MOhm into 4 pF,
a 4 us filter straight from the diode, so the strobe
path's kicks on vbn reach the op-amp 100 times smaller} 100 -280 0 0 0.2 0.2 {}
T {equal halves, VB = AVDD/2;
about 400 kOhm each, 4 uA in the divider} 830 -200 0 0 0.2 0.2 {}
T {2 pF holds VB while S_oos recharges the latch inputs} 1030 130 0 0 0.2 0.2 {}
N -300 -300 800 -300 {}
N -300 300 20 300 {}
N 20 300 60 300 {}
N 60 300 400 300 {}
N 400 300 600 300 {}
N 600 300 800 300 {}
N 800 300 1000 300 {}
N -300 0 -60 0 {}
N -60 0 20 0 {}
N -60 0 -60 100 {}
N -60 100 -20 100 {}
N 20 70 20 0 {}
N 20 130 20 300 {}
N 20 100 60 100 {}
N 60 100 60 300 {}
N 20 0 100 0 {}
N 100 0 170 0 {}
N 100 0 100 -150 {}
N 100 -150 170 -150 {}
N 230 -150 600 -150 {}
N 600 -150 600 -130 {}
N 600 -70 600 300 {}
N 600 -150 700 -150 {}
N 230 0 400 0 {}
N 400 0 400 70 {}
N 400 130 400 300 {}
N 400 0 550 0 {}
N 800 -180 800 -300 {}
N 800 -120 800 0 {}
N 800 0 800 120 {}
N 800 180 800 300 {}
N 800 0 1000 0 {}
N 1000 0 1000 70 {}
N 1000 130 1000 300 {}
N 1000 0 1150 0 {}
C {iopin.sym} -300 0 2 0 {name=p1 lab=ibias}
C {iopin.sym} 550 0 0 0 {name=p2 lab=vbn}
C {iopin.sym} 700 -150 0 0 {name=p6 lab=vbo}
C {iopin.sym} 1150 0 0 0 {name=p3 lab=vb}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=avdd}
C {iopin.sym} -300 300 2 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C0 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 200 0 3 0 {name=R0 w=0.5e-6 l=37e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 -150 3 0 {name=R3 w=0.5e-6 l=370e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 800 -150 0 0 {name=R1 w=0.5e-6 l=140e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 150 0 0 {name=R2 w=0.5e-6 l=140e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
