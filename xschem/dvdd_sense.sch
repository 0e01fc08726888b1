v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC DVDD sense: holds every level shifter off while DVDD is absent} -300 -440 0 0 0.4 0.4 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=off}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -270 0 0 {name=p4 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=pd}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=avss}
T {a weak copy of the bias, about 0.3 uA} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=avdd}
T {pulls sense up with 0.3 uA} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=dvdd}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=avss}
T {DVDD at 1.08 V sinks tens of uA here even at ss, 0 C,
so sense sits low; below about 0.5 V it lets go} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=on}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=on}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=avss}
T {long devices, since sense moves slowly} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=on}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=off}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=off}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=on}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=avss}
T {drives the seven shifters' off gates} 960 -40 0 0 0.2 0.2 {}
