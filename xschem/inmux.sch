v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC input mux: VIN, VREFN or VCM onto U} -400 -800 0 0 0.4 0.4 {}
T {PMOS 8u/0.45u: carries the gate above
about 1.9 V, where the NMOS has lost
its overdrive to body effect} 140 -570 0 0 0.2 0.2 {}
T {NMOS 4u/0.45u: carries the low end;
with the PMOS, at most 1.8 kOhm from
0.5 to 2.9 V at ss, 85 C, 3.0 V} 140 -350 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 140 -140 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 140 120 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 140 260 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 140 520 0 0 0.2 0.2 {}
T {three identical gates, so each phase
steps U with the same charge} 720 -60 0 0 0.25 0.25 {}
N -400 -400 -100 -400 {}
N -30 -500 -100 -500 {}
N -100 -500 -100 -400 {}
N -100 -400 -100 -300 {}
N -100 -300 -30 -300 {}
N 30 -500 100 -500 {}
N 100 -500 100 -400 {}
N 100 -400 100 -300 {}
N 100 -300 30 -300 {}
N 0 -460 0 -430 {}
N 0 -340 0 -370 {}
N 0 -500 0 -530 {}
N 0 -300 0 -270 {}
N -400 0 -100 0 {}
N -30 -100 -100 -100 {}
N -100 -100 -100 0 {}
N -100 0 -100 100 {}
N -100 100 -30 100 {}
N 30 -100 100 -100 {}
N 100 -100 100 0 {}
N 100 0 100 100 {}
N 100 100 30 100 {}
N 0 -60 0 -30 {}
N 0 60 0 30 {}
N 0 -100 0 -130 {}
N 0 100 0 130 {}
N -400 400 -100 400 {}
N -30 300 -100 300 {}
N -100 300 -100 400 {}
N -100 400 -100 500 {}
N -100 500 -30 500 {}
N 30 300 100 300 {}
N 100 300 100 400 {}
N 100 400 100 500 {}
N 100 500 30 500 {}
N 0 340 0 370 {}
N 0 460 0 430 {}
N 0 300 0 270 {}
N 0 500 0 530 {}
N 100 -400 600 -400 {}
N 100 0 600 0 {}
N 100 400 600 400 {}
N 600 -400 600 0 {}
N 600 0 600 400 {}
N 600 0 700 0 {}
C {iopin.sym} -400 -400 2 0 {name=p1 lab=vin}
C {iopin.sym} -400 0 2 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 400 2 0 {name=p3 lab=vcm}
C {iopin.sym} 700 0 0 0 {name=p4 lab=u}
C {iopin.sym} -400 700 2 0 {name=p5 lab=s_in}
C {iopin.sym} -400 740 2 0 {name=p6 lab=s_in_b}
C {iopin.sym} -400 780 2 0 {name=p7 lab=s_ref}
C {iopin.sym} -400 820 2 0 {name=p8 lab=s_ref_b}
C {iopin.sym} -400 860 2 0 {name=p9 lab=s_cm}
C {iopin.sym} -400 900 2 0 {name=p10 lab=s_cm_b}
C {iopin.sym} -400 -700 2 0 {name=p11 lab=avdd}
C {iopin.sym} -400 960 2 0 {name=p12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 3 0 {name=MP_IN l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -320 3 1 {name=MN_IN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 3 0 {name=MP_REF l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 3 1 {name=MN_REF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 3 0 {name=MP_CM l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 3 1 {name=MN_CM l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=s_in_b}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=s_in}
C {lab_pin.sym} 0 -530 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=avss}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=s_ref_b}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=s_ref}
C {lab_pin.sym} 0 -130 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 0 130 0 0 {name=l8 lab=avss}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=s_cm_b}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=s_cm}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 0 530 0 0 {name=l12 lab=avss}
