v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC DVDD sense: holds every level shifter off while DVDD is absent} -300 -460 0 0 0.4 0.4 {}
T {a weak copy of the bias, about 0.3 uA} 40 150 0 0 0.2 0.2 {}
T {pulls sense up with 0.3 uA} 380 -160 0 0 0.2 0.2 {}
T {DVDD at 1.08 V sinks tens of uA here even at ss, 0 C,
so sense sits low; below about 0.5 V it lets go} 200 290 0 0 0.2 0.2 {}
T {long devices, since sense moves slowly} 560 -310 0 0 0.2 0.2 {}
T {drives the seven shifters' off gates} 860 -310 0 0 0.2 0.2 {}
N -300 -250 -60 -250 {}
N -60 -250 -20 -250 {}
N -20 -250 320 -250 {}
N 320 -250 360 -250 {}
N 360 -250 620 -250 {}
N 620 -250 660 -250 {}
N 660 -250 920 -250 {}
N 920 -250 960 -250 {}
N -300 250 -20 250 {}
N -20 250 20 250 {}
N 20 250 320 250 {}
N 320 250 360 250 {}
N 360 250 620 250 {}
N 620 250 660 250 {}
N 660 250 920 250 {}
N 920 250 960 250 {}
N -20 -130 -20 -250 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 -250 {}
N 320 -130 320 -250 {}
N 320 -100 360 -100 {}
N 360 -100 360 -250 {}
N 20 -100 150 -100 {}
N 150 -100 280 -100 {}
N 150 -100 150 -30 {}
N -20 -30 150 -30 {}
N -20 -70 -20 -30 {}
N -20 -30 -20 30 {}
N -20 30 -20 70 {}
N -300 100 -60 100 {}
N -20 130 -20 250 {}
N -20 100 20 100 {}
N 20 100 20 250 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 240 100 280 100 {}
N 320 130 320 250 {}
N 320 100 360 100 {}
N 360 100 360 250 {}
N 320 0 440 0 {}
N 440 0 560 0 {}
N 620 -130 620 -250 {}
N 620 -100 660 -100 {}
N 660 -100 660 -250 {}
N 620 130 620 250 {}
N 620 100 660 100 {}
N 660 100 660 250 {}
N 580 -100 560 -100 {}
N 560 -100 560 0 {}
N 560 0 560 100 {}
N 560 100 580 100 {}
N 620 -70 620 0 {}
N 620 0 620 70 {}
N 620 0 740 0 {}
N 740 0 860 0 {}
N 920 -130 920 -250 {}
N 920 -100 960 -100 {}
N 960 -100 960 -250 {}
N 920 130 920 250 {}
N 920 100 960 100 {}
N 960 100 960 250 {}
N 880 -100 860 -100 {}
N 860 -100 860 0 {}
N 860 0 860 100 {}
N 860 100 880 100 {}
N 920 -70 920 0 {}
N 920 0 920 70 {}
N 920 0 1100 0 {}
C {iopin.sym} -300 400 2 0 {name=p1 lab=dvdd}
C {iopin.sym} 1100 0 0 0 {name=p2 lab=off}
C {iopin.sym} -300 100 2 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -250 2 0 {name=p4 lab=avdd}
C {iopin.sym} -300 250 2 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 100 0 0 {name=MS1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 1 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l1 lab=dvdd}
C {lab_wire.sym} -20 30 0 0 {name=l2 lab=pd}
C {lab_wire.sym} 440 0 0 0 {name=l3 lab=sense}
C {lab_wire.sym} 740 0 0 0 {name=l4 lab=on}
