v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC level shifter down: AVDD logic to DVDD, two inverters on DVDD} -300 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=q}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=avss}
T {first inverter: its gates take the full AVDD swing, so the NMOS
is strong and the PMOS, driven by DVDD only, is made four times wider.
An input above DVDD turns the PMOS fully off, so nothing flows statically} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M3 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l9 lab=q}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 520 -130 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 520 -100 0 0 {name=l12 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l13 lab=q}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 520 130 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 520 100 0 0 {name=l16 lab=avss}
T {output inverter, sized for a few 10 fF at 1.08 V} 560 -10 0 0 0.2 0.2 {}
