v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC strobe delay: current-starved ramp and three inverters} -300 -460 0 0 0.4 0.4 {}
T {recharges the ramp within a few ns
while the strobe is low} 90 -170 0 0 0.2 0.2 {}
T {sink of a quarter bias unit, about 2.5 uA; with C1 it sets
the delay, C x 0.45 AVDD / I, near 0.35 us at tt} 90 270 0 0 0.2 0.2 {}
T {0.49 pF} 480 90 0 0 0.2 0.2 {}
T {long devices, because the slow ramp keeps
both on for about 0.2 us each strobe} 660 -340 0 0 0.2 0.2 {}
T {two plain stages square the edge for the latch's own clock buffer} 960 490 0 0 0.2 0.2 {}
T {1 MOhm and 1 pF keep the sink's kicks off the shared
bias line: unfiltered, they moved the op-amp's input by
0.4 mV during DE and the crossing by 0.55 count} -300 490 0 0 0.2 0.2 {}
N -300 -250 20 -250 {}
N 20 -250 60 -250 {}
N 60 -250 720 -250 {}
N 720 -250 760 -250 {}
N 760 -250 1020 -250 {}
N 1020 -250 1060 -250 {}
N 1060 -250 1320 -250 {}
N 1320 -250 1360 -250 {}
N -300 450 -100 450 {}
N -100 450 20 450 {}
N 20 450 60 450 {}
N 60 450 450 450 {}
N 450 450 720 450 {}
N 720 450 760 450 {}
N 760 450 1020 450 {}
N 1020 450 1060 450 {}
N 1060 450 1320 450 {}
N 1320 450 1360 450 {}
N 20 -130 20 -250 {}
N 20 -100 60 -100 {}
N 60 -100 60 -250 {}
N -300 0 -60 0 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 0 {}
N -60 0 -60 100 {}
N -60 100 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 100 60 100 {}
N 60 100 60 250 {}
N 20 130 20 175 {}
N 20 175 20 220 {}
N 20 250 60 250 {}
N 60 250 60 450 {}
N 20 280 20 450 {}
N 20 0 300 0 {}
N 300 0 450 0 {}
N 450 0 450 70 {}
N 450 130 450 450 {}
N 450 0 660 0 {}
N -300 250 -230 250 {}
N -170 250 -100 250 {}
N -100 250 -20 250 {}
N -100 250 -100 320 {}
N -100 380 -100 450 {}
N 720 -130 720 -250 {}
N 720 -100 760 -100 {}
N 760 -100 760 -250 {}
N 720 130 720 450 {}
N 720 100 760 100 {}
N 760 100 760 450 {}
N 680 -100 660 -100 {}
N 660 -100 660 0 {}
N 660 0 660 100 {}
N 660 100 680 100 {}
N 720 -70 720 0 {}
N 720 0 720 70 {}
N 720 0 840 0 {}
N 840 0 960 0 {}
N 1020 -130 1020 -250 {}
N 1020 -100 1060 -100 {}
N 1060 -100 1060 -250 {}
N 1020 130 1020 450 {}
N 1020 100 1060 100 {}
N 1060 100 1060 450 {}
N 980 -100 960 -100 {}
N 960 -100 960 0 {}
N 960 0 960 100 {}
N 960 100 980 100 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1140 0 {}
N 1140 0 1260 0 {}
N 1320 -130 1320 -250 {}
N 1320 -100 1360 -100 {}
N 1360 -100 1360 -250 {}
N 1320 130 1320 450 {}
N 1320 100 1360 100 {}
N 1360 100 1360 450 {}
N 1280 -100 1260 -100 {}
N 1260 -100 1260 0 {}
N 1260 0 1260 100 {}
N 1260 100 1280 100 {}
N 1320 -70 1320 0 {}
N 1320 0 1320 70 {}
N 1320 0 1500 0 {}
C {iopin.sym} -300 0 2 0 {name=p1 lab=a}
C {iopin.sym} 1500 0 0 0 {name=p2 lab=q}
C {iopin.sym} -300 250 2 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -250 2 0 {name=p4 lab=avdd}
C {iopin.sym} -300 450 2 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 100 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MN3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -200 250 3 0 {name=RF w=0.5e-6 l=370e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -100 350 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 300 0 0 0 {name=l1 lab=ramp}
C {lab_wire.sym} 20 175 0 0 {name=l2 lab=sink}
C {lab_wire.sym} -100 250 0 0 {name=l3 lab=vbf}
C {lab_wire.sym} 840 0 0 0 {name=l4 lab=d1}
C {lab_wire.sym} 1140 0 0 0 {name=l5 lab=d2}
