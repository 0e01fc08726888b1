v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC bias: 10 uA reference diode and the latch bias VB} -300 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=vbn}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=vb}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=avdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {unit mirror device, 10 uA per 4u/2u;
long L for matching and output resistance} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C0 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=avss}
T {1 pF on vbn against switching kicks} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R0 w=0.5e-6 l=37e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 0 -170 0 0 {name=l14 lab=vbn}
T {about 100 kOhm, with C0 a 100 ns filter
that keeps mirror gate kicks off the input} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -60 0 0 {name=R1 w=0.5e-6 l=140e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 300 -30 0 0 {name=l8 lab=vb}
C {sg13g2_pr/rhigh.sym} 300 60 0 0 {name=R2 w=0.5e-6 l=140e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 30 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 300 90 0 0 {name=l10 lab=avss}
T {equal halves, VB = AVDD/2;
about 400 kOhm each, 4 uA in the divider} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 500 230 0 0 {name=l12 lab=avss}
T {2 pF holds VB while S_oos recharges the latch inputs} 540 190 0 0 0.2 0.2 {}
