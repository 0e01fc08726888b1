v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC strobe delay: current-starved ramp and three inverters} -300 -440 0 0 0.4 0.4 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=q}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -270 0 0 {name=p4 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ramp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {recharges the ramp within a few ns
while the strobe is low} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=ramp}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=sink}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=sink}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vbf}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=avss}
T {sink of a quarter bias unit, about 2.5 uA; with C1 it sets
the delay, C x 0.45 AVDD / I, near 0.35 us at tt} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 300 180 0 0 {name=l14 lab=avss}
T {0.49 pF} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=ramp}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MN3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 580 150 0 0 {name=l20 lab=ramp}
C {lab_pin.sym} 620 180 0 0 {name=l21 lab=avss}
C {lab_pin.sym} 620 150 0 0 {name=l22 lab=avss}
T {long devices, because the slow ramp keeps
both on for about 0.2 us each strobe} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 920 0 0 0 {name=l26 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 880 150 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 920 180 0 0 {name=l29 lab=avss}
C {lab_pin.sym} 920 150 0 0 {name=l30 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=d2}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l35 lab=q}
C {lab_pin.sym} 1180 150 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 1220 180 0 0 {name=l37 lab=avss}
C {lab_pin.sym} 1220 150 0 0 {name=l38 lab=avss}
T {two plain stages square the edge for the latch's own clock buffer} 880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=RF w=0.5e-6 l=370e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 0 530 0 0 {name=l40 lab=vbf}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l41 lab=vbf}
C {lab_pin.sym} 300 530 0 0 {name=l42 lab=avss}
T {1 MOhm and 1 pF keep the sink's kicks off the shared
bias line: unfiltered, they moved the op-amp's input by
0.4 mV during DE and the crossing by 0.55 count} 340 480 0 0 0.2 0.2 {}
