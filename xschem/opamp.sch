v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC op-amp, two-stage NMOS-input Miller with an rppd nulling resistor} -500 -560 0 0 0.4 0.4 {}
T {long and strongly inverted
to keep the mirror's gm
and noise small} -440 -320 0 0 0.25 0.25 {}
T {matched to M3} 480 -300 0 0 0.25 0.25 {}
T {62 uA in moderate inversion
for gm2 near 0.7 mS} 1480 -170 0 0 0.25 0.25 {}
T {about 3.2 kOhm against 1/gm2 = 1.4 kOhm,
and its zero adds lead in the auto-zero loop} 680 -100 0 0 0.25 0.25 {}
T {four plates of 75 x 74.9 um, each under the kit's
5625 um2 limit for one MIM, make 34 pF for a GBW
near 1 MHz with gm1 = 0.23 mS and low wideband noise on VINT} 900 180 0 0 0.25 0.25 {}
T {matched to M1} -440 130 0 0 0.25 0.25 {}
T {weak inversion at 10 uA each, and
1600 um2 keeps the flicker low
over the 1 ms window} 460 140 0 0 0.25 0.25 {}
T {two bias units for a 20 uA tail} 60 480 0 0 0.25 0.25 {}
T {six bias units sink 60 uA, and their 0.27 V
saturation sets the bottom of the output swing} 700 480 0 0 0.25 0.25 {}
N -500 -380 -40 -380 {}
N -40 -380 0 -380 {}
N 0 -380 400 -380 {}
N 400 -380 440 -380 {}
N 440 -380 1420 -380 {}
N 1420 -380 1460 -380 {}
N 0 -310 0 -380 {}
N 0 -280 -40 -280 {}
N -40 -280 -40 -380 {}
N 400 -310 400 -380 {}
N 400 -280 440 -280 {}
N 440 -280 440 -380 {}
N 1420 -150 1420 -380 {}
N 1420 -120 1460 -120 {}
N 1460 -120 1460 -380 {}
N 40 -280 200 -280 {}
N 200 -280 360 -280 {}
N 200 -280 200 -200 {}
N 0 -200 200 -200 {}
N 0 -250 0 -200 {}
N 0 -200 0 -60 {}
N 0 -60 0 70 {}
N 400 -250 400 -120 {}
N 400 -120 400 70 {}
N 400 -120 520 -120 {}
N 520 -120 640 -120 {}
N 640 -120 1380 -120 {}
N 640 -120 640 -70 {}
N 640 -10 640 20 {}
N 640 20 640 50 {}
N 640 20 820 20 {}
N 820 20 820 50 {}
N 820 20 1000 20 {}
N 1000 20 1000 50 {}
N 1000 20 1180 20 {}
N 1180 20 1180 50 {}
N 640 110 640 140 {}
N 820 110 820 140 {}
N 1000 110 1000 140 {}
N 1180 110 1180 140 {}
N 640 140 820 140 {}
N 820 140 1000 140 {}
N 1000 140 1180 140 {}
N 1180 140 1420 140 {}
N 1420 -90 1420 0 {}
N 1420 0 1420 140 {}
N 1420 140 1420 280 {}
N 1420 280 1420 310 {}
N 1420 0 2100 0 {}
N -40 100 -500 100 {}
N 0 100 130 100 {}
N 400 100 270 100 {}
N 440 100 480 100 {}
N 0 130 0 180 {}
N 400 130 400 180 {}
N 0 180 200 180 {}
N 200 180 400 180 {}
N 200 180 200 230 {}
N 200 230 200 280 {}
N 60 310 60 280 {}
N 340 310 340 280 {}
N 60 280 200 280 {}
N 200 280 340 280 {}
N 20 340 -500 340 {}
N 60 340 90 340 {}
N 90 340 90 460 {}
N 60 370 60 460 {}
N 340 340 310 340 {}
N 310 340 310 460 {}
N 340 370 340 460 {}
N 380 340 530 340 {}
N 530 340 680 340 {}
N 720 310 720 280 {}
N 940 310 940 280 {}
N 1200 310 1200 280 {}
N 1660 310 1660 280 {}
N 1880 310 1880 280 {}
N 720 280 940 280 {}
N 940 280 1200 280 {}
N 1200 280 1420 280 {}
N 1420 280 1660 280 {}
N 1660 280 1880 280 {}
N 720 340 750 340 {}
N 750 340 750 460 {}
N 940 340 910 340 {}
N 910 340 910 460 {}
N 1200 340 1230 340 {}
N 1230 340 1230 460 {}
N 1420 340 1390 340 {}
N 1390 340 1390 460 {}
N 1660 340 1690 340 {}
N 1690 340 1690 460 {}
N 1880 340 1850 340 {}
N 1850 340 1850 460 {}
N 720 370 720 460 {}
N 940 370 940 460 {}
N 1200 370 1200 460 {}
N 1420 370 1420 460 {}
N 1660 370 1660 460 {}
N 1880 370 1880 460 {}
N 980 340 1070 340 {}
N 1070 340 1160 340 {}
N 1460 340 1540 340 {}
N 1540 340 1620 340 {}
N 1920 340 1960 340 {}
N -500 460 60 460 {}
N 60 460 90 460 {}
N 90 460 310 460 {}
N 310 460 340 460 {}
N 340 460 720 460 {}
N 720 460 750 460 {}
N 750 460 910 460 {}
N 910 460 940 460 {}
N 940 460 1200 460 {}
N 1200 460 1230 460 {}
N 1230 460 1390 460 {}
N 1390 460 1420 460 {}
N 1420 460 1660 460 {}
N 1660 460 1690 460 {}
N 1690 460 1850 460 {}
N 1850 460 1880 460 {}
C {iopin.sym} -500 40 2 0 {name=p1 lab=inp}
C {iopin.sym} -500 100 2 0 {name=p2 lab=inn}
C {iopin.sym} 2100 0 0 0 {name=p3 lab=out}
C {iopin.sym} -500 340 2 0 {name=p4 lab=vbn}
C {iopin.sym} -500 -380 2 0 {name=p5 lab=avdd}
C {iopin.sym} -500 460 2 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -280 0 1 {name=M3 l=8u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 0 {name=M4 l=8u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=M2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 100 0 1 {name=M1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 340 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 340 0 1 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=M6 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -40 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 80 0 0 {name=CC1 model=cap_cmim w=75e-6 l=74.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 80 0 0 {name=CC2 model=cap_cmim w=75e-6 l=74.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 80 0 0 {name=CC3 model=cap_cmim w=75e-6 l=74.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 80 0 0 {name=CC4 model=cap_cmim w=75e-6 l=74.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 340 0 0 {name=M71 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 340 0 1 {name=M72 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 340 0 0 {name=M73 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 340 0 1 {name=M74 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 340 0 0 {name=M75 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 340 0 1 {name=M76 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 100 2 0 {name=l1 lab=avss}
C {lab_pin.sym} 270 100 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 480 100 2 0 {name=l3 lab=inp}
C {lab_pin.sym} 530 340 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 1070 340 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 1540 340 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 1960 340 2 0 {name=l7 lab=vbn}
C {lab_wire.sym} 0 -60 0 0 {name=l8 lab=d2}
C {lab_wire.sym} 520 -120 0 0 {name=l9 lab=o1}
C {lab_wire.sym} 200 230 0 0 {name=l10 lab=tail}
C {lab_wire.sym} 820 20 0 0 {name=l11 lab=z}
