v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC level shifter down: AVDD logic to DVDD, two inverters on DVDD} -300 -420 0 0 0.4 0.4 {}
T {first inverter: its gates take the full AVDD swing, so the NMOS
is strong and the PMOS, driven by DVDD only, is made four times wider.
An input above DVDD turns the PMOS fully off, so nothing flows statically} -120 -320 0 0 0.2 0.2 {}
T {output inverter, sized for a few 10 fF at 1.08 V} 380 260 0 0 0.2 0.2 {}
N -300 -200 20 -200 {}
N 20 -200 60 -200 {}
N 60 -200 420 -200 {}
N 420 -200 460 -200 {}
N -300 200 20 200 {}
N 20 200 60 200 {}
N 60 200 420 200 {}
N 420 200 460 200 {}
N 20 -130 20 -200 {}
N 20 -100 60 -100 {}
N 60 -100 60 -200 {}
N 20 130 20 200 {}
N 20 100 60 100 {}
N 60 100 60 200 {}
N -300 0 -60 0 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 0 {}
N -60 0 -60 100 {}
N -60 100 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 340 0 {}
N 420 -130 420 -200 {}
N 420 -100 460 -100 {}
N 460 -100 460 -200 {}
N 420 130 420 200 {}
N 420 100 460 100 {}
N 460 100 460 200 {}
N 380 -100 340 -100 {}
N 340 -100 340 0 {}
N 340 0 340 100 {}
N 340 100 380 100 {}
N 420 -70 420 0 {}
N 420 0 420 70 {}
N 420 0 700 0 {}
C {iopin.sym} -300 0 2 0 {name=p1 lab=a}
C {iopin.sym} 700 0 0 0 {name=p2 lab=q}
C {iopin.sym} -300 -200 2 0 {name=p3 lab=dvdd}
C {iopin.sym} -300 200 2 0 {name=p4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 200 0 0 0 {name=l1 lab=mid}
