v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC input mux: VIN, VREFN or VCM onto U} -300 -440 0 0 0.4 0.4 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -270 0 0 {name=p4 lab=u}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=s_in}
C {iopin.sym} -300 -210 0 0 {name=p6 lab=s_in_b}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=s_ref}
C {iopin.sym} -300 -150 0 0 {name=p8 lab=s_ref_b}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=s_cm}
C {iopin.sym} -300 -90 0 0 {name=p10 lab=s_cm_b}
C {iopin.sym} -300 -60 0 0 {name=p11 lab=avdd}
C {iopin.sym} -300 -30 0 0 {name=p12 lab=avss}
T {three identical gates, so each phase
steps U with the same charge} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP_IN l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s_in_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=u}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN_IN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=vin}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=s_in}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=u}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP_REF l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vrefn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=s_ref_b}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=u}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN_REF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l13 lab=vrefn}
C {lab_pin.sym} 380 150 0 0 {name=l14 lab=s_ref}
C {lab_pin.sym} 420 180 0 0 {name=l15 lab=u}
C {lab_pin.sym} 420 150 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP_CM l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=s_cm_b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=u}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN_CM l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 780 150 0 0 {name=l22 lab=s_cm}
C {lab_pin.sym} 820 180 0 0 {name=l23 lab=u}
C {lab_pin.sym} 820 150 0 0 {name=l24 lab=avss}
T {PMOS 8u/0.45u: carries the gate above
about 1.9 V, where the NMOS has lost
its overdrive to body effect} 0 -130 0 0 0.2 0.2 {}
T {NMOS 4u/0.45u: carries the low end;
with the PMOS, at most 1.8 kOhm from
0.5 to 2.9 V at ss, 85 C, 3.0 V} 0 230 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 400 -130 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 400 230 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 800 -130 0 0 0.2 0.2 {}
T {same sizes as the VIN gate} 800 230 0 0 0.2 0.2 {}
