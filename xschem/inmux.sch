v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC input mux: VIN, VREFN or VCM onto U, each gate closing only after the other two have opened} -300 -900 0 0 0.4 0.4 {}
T {phase pull-up 2u/0.45u: recharges the
gate node in about 2 ns, so the gate
opens at once; the two beside it are
the same size, for one row of fingers} -420 -820 0 0 0.2 0.2 {}
T {interlock: each pull-up holds this gate open
while another gate's node is low (closed), and
with the stack below it makes the three drivers
a mutual exclusion, so two phases asked for at
once close only one gate} -60 -820 0 0 0.2 0.2 {}
T {0.15 pF to AVDD: the node follows
AVDD up at power-up, so the gate
starts open} 320 -760 0 0 0.2 0.2 {}
T {rhigh 66 um x 0.5 um, about 180 kOhm: with the
0.15 pF and the node's 40 fF of wiring the gate
closes 25.6 ns after the other has opened at ss,
85 C with bcs passives, where this RC is shortest,
and 58 ns at ss, 0 C, wcs (extracted layout)} 90 -400 0 0 0.2 0.2 {}
T {stack 1u/0.45u, small against
the rhigh; it closes this gate
only while the other two gate
nodes are high (open)} -380 -220 0 0 0.2 0.2 {}
T {inverter 1u and 0.5u: it drives only
the NMOS gate, so both gates of the
pair follow the one RC node} 360 40 0 0 0.2 0.2 {}
T {3u/0.45u PMOS and 1.5u/0.45u NMOS:
at most 4.5 kOhm from 0.5 to 2.9 V at
ss, 85 C, and 4.0 kOhm at ss, 0 C;
2u/1u reached 6.6 kOhm. Their charge
is small against the 25 MOhm load} 720 -800 0 0 0.2 0.2 {}
T {VREFN and VCM drivers: the same as the VIN driver} 1200 -900 0 0 0.25 0.25 {}
T {The complements are not used: the two
gates of each pair follow one node} -380 200 0 0 0.2 0.2 {}
N 20 -570 20 -640 {}
N 20 -540 60 -540 {}
N 60 -540 60 -640 {}
N 20 -510 20 -440 {}
N 180 -570 180 -640 {}
N 180 -540 220 -540 {}
N 220 -540 220 -640 {}
N 180 -510 180 -440 {}
N 140 -540 110 -540 {}
N 340 -570 340 -640 {}
N 340 -540 380 -540 {}
N 380 -540 380 -640 {}
N 340 -510 340 -440 {}
N 300 -540 270 -540 {}
N 20 -440 180 -440 {}
N 180 -440 340 -440 {}
N 340 -440 460 -440 {}
N 460 -440 520 -440 {}
N 460 -570 460 -640 {}
N 460 -510 460 -440 {}
N 20 -440 20 -410 {}
N 20 -320 20 -350 {}
N 20 -290 60 -290 {}
N 60 -290 60 -190 {}
N -20 -290 -50 -290 {}
N 20 -220 20 -260 {}
N 20 -190 60 -190 {}
N 60 -190 60 -90 {}
N -20 -190 -50 -190 {}
N 20 -120 20 -160 {}
N 20 -90 60 -90 {}
N 60 -90 60 10 {}
N 20 -60 20 10 {}
N -20 -540 -100 -540 {}
N -20 -90 -100 -90 {}
N -100 -540 -100 -320 {}
N -100 -320 -100 -90 {}
N 520 -440 520 -300 {}
N 520 -300 520 -160 {}
N 520 -300 540 -300 {}
N 520 -160 540 -160 {}
N 580 -330 580 -640 {}
N 580 -300 620 -300 {}
N 620 -300 620 -640 {}
N 580 -270 580 -230 {}
N 580 -230 580 -190 {}
N 580 -130 580 10 {}
N 580 -160 620 -160 {}
N 620 -160 620 10 {}
N 580 -230 760 -230 {}
N 760 -350 760 -320 {}
N 760 -390 760 -640 {}
N 760 -190 760 10 {}
N 730 -390 700 -390 {}
N 730 -190 700 -190 {}
N 790 -390 840 -390 {}
N 790 -190 840 -190 {}
N 840 -390 840 -290 {}
N 840 -290 840 -190 {}
N 840 -190 840 80 {}
N -300 -640 20 -640 {}
N 20 -640 60 -640 {}
N 60 -640 180 -640 {}
N 180 -640 220 -640 {}
N 220 -640 340 -640 {}
N 340 -640 380 -640 {}
N 380 -640 460 -640 {}
N 460 -640 580 -640 {}
N 580 -640 620 -640 {}
N 620 -640 760 -640 {}
N 760 -640 1000 -640 {}
N 20 10 60 10 {}
N 60 10 580 10 {}
N 580 10 620 10 {}
N 620 10 760 10 {}
N 1120 -570 1120 -640 {}
N 1120 -540 1160 -540 {}
N 1160 -540 1160 -640 {}
N 1120 -510 1120 -440 {}
N 1280 -570 1280 -640 {}
N 1280 -540 1320 -540 {}
N 1320 -540 1320 -640 {}
N 1280 -510 1280 -440 {}
N 1240 -540 1210 -540 {}
N 1440 -570 1440 -640 {}
N 1440 -540 1480 -540 {}
N 1480 -540 1480 -640 {}
N 1440 -510 1440 -440 {}
N 1400 -540 1370 -540 {}
N 1120 -440 1280 -440 {}
N 1280 -440 1440 -440 {}
N 1440 -440 1560 -440 {}
N 1560 -440 1620 -440 {}
N 1560 -570 1560 -640 {}
N 1560 -510 1560 -440 {}
N 1120 -440 1120 -410 {}
N 1120 -320 1120 -350 {}
N 1120 -290 1160 -290 {}
N 1160 -290 1160 -190 {}
N 1080 -290 1050 -290 {}
N 1120 -220 1120 -260 {}
N 1120 -190 1160 -190 {}
N 1160 -190 1160 -90 {}
N 1080 -190 1050 -190 {}
N 1120 -120 1120 -160 {}
N 1120 -90 1160 -90 {}
N 1160 -90 1160 10 {}
N 1120 -60 1120 10 {}
N 1080 -540 1000 -540 {}
N 1080 -90 1000 -90 {}
N 1000 -540 1000 -320 {}
N 1000 -320 1000 -90 {}
N 1620 -440 1620 -300 {}
N 1620 -300 1620 -160 {}
N 1620 -300 1640 -300 {}
N 1620 -160 1640 -160 {}
N 1680 -330 1680 -640 {}
N 1680 -300 1720 -300 {}
N 1720 -300 1720 -640 {}
N 1680 -270 1680 -230 {}
N 1680 -230 1680 -190 {}
N 1680 -130 1680 10 {}
N 1680 -160 1720 -160 {}
N 1720 -160 1720 10 {}
N 1680 -230 1860 -230 {}
N 1860 -350 1860 -320 {}
N 1860 -390 1860 -640 {}
N 1860 -190 1860 10 {}
N 1830 -390 1800 -390 {}
N 1830 -190 1800 -190 {}
N 1890 -390 1940 -390 {}
N 1890 -190 1940 -190 {}
N 1940 -390 1940 -290 {}
N 1940 -290 1940 -190 {}
N 1940 -190 1940 80 {}
N 1000 -640 1120 -640 {}
N 1120 -640 1160 -640 {}
N 1160 -640 1280 -640 {}
N 1280 -640 1320 -640 {}
N 1320 -640 1440 -640 {}
N 1440 -640 1480 -640 {}
N 1480 -640 1560 -640 {}
N 1560 -640 1680 -640 {}
N 1680 -640 1720 -640 {}
N 1720 -640 1860 -640 {}
N 1860 -640 2100 -640 {}
N 1120 10 1160 10 {}
N 1160 10 1680 10 {}
N 1680 10 1720 10 {}
N 1720 10 1860 10 {}
N 2220 -570 2220 -640 {}
N 2220 -540 2260 -540 {}
N 2260 -540 2260 -640 {}
N 2220 -510 2220 -440 {}
N 2380 -570 2380 -640 {}
N 2380 -540 2420 -540 {}
N 2420 -540 2420 -640 {}
N 2380 -510 2380 -440 {}
N 2340 -540 2310 -540 {}
N 2540 -570 2540 -640 {}
N 2540 -540 2580 -540 {}
N 2580 -540 2580 -640 {}
N 2540 -510 2540 -440 {}
N 2500 -540 2470 -540 {}
N 2220 -440 2380 -440 {}
N 2380 -440 2540 -440 {}
N 2540 -440 2660 -440 {}
N 2660 -440 2720 -440 {}
N 2660 -570 2660 -640 {}
N 2660 -510 2660 -440 {}
N 2220 -440 2220 -410 {}
N 2220 -320 2220 -350 {}
N 2220 -290 2260 -290 {}
N 2260 -290 2260 -190 {}
N 2180 -290 2150 -290 {}
N 2220 -220 2220 -260 {}
N 2220 -190 2260 -190 {}
N 2260 -190 2260 -90 {}
N 2180 -190 2150 -190 {}
N 2220 -120 2220 -160 {}
N 2220 -90 2260 -90 {}
N 2260 -90 2260 10 {}
N 2220 -60 2220 10 {}
N 2180 -540 2100 -540 {}
N 2180 -90 2100 -90 {}
N 2100 -540 2100 -320 {}
N 2100 -320 2100 -90 {}
N 2720 -440 2720 -300 {}
N 2720 -300 2720 -160 {}
N 2720 -300 2740 -300 {}
N 2720 -160 2740 -160 {}
N 2780 -330 2780 -640 {}
N 2780 -300 2820 -300 {}
N 2820 -300 2820 -640 {}
N 2780 -270 2780 -230 {}
N 2780 -230 2780 -190 {}
N 2780 -130 2780 10 {}
N 2780 -160 2820 -160 {}
N 2820 -160 2820 10 {}
N 2780 -230 2960 -230 {}
N 2960 -350 2960 -320 {}
N 2960 -390 2960 -640 {}
N 2960 -190 2960 10 {}
N 2930 -390 2900 -390 {}
N 2930 -190 2900 -190 {}
N 2990 -390 3040 -390 {}
N 2990 -190 3040 -190 {}
N 3040 -390 3040 -290 {}
N 3040 -290 3040 -190 {}
N 3040 -190 3040 80 {}
N 2100 -640 2220 -640 {}
N 2220 -640 2260 -640 {}
N 2260 -640 2380 -640 {}
N 2380 -640 2420 -640 {}
N 2420 -640 2540 -640 {}
N 2540 -640 2580 -640 {}
N 2580 -640 2660 -640 {}
N 2660 -640 2780 -640 {}
N 2780 -640 2820 -640 {}
N 2820 -640 2960 -640 {}
N 2220 10 2260 10 {}
N 2260 10 2780 10 {}
N 2780 10 2820 10 {}
N 2820 10 2960 10 {}
N 840 80 1940 80 {}
N 1940 80 3040 80 {}
N 3040 80 3180 80 {}
N -300 10 20 10 {}
C {iopin.sym} 700 -390 2 0 {name=p1 lab=vin}
C {iopin.sym} 1800 -390 2 0 {name=p2 lab=vrefn}
C {iopin.sym} 2900 -390 2 0 {name=p3 lab=vcm}
C {iopin.sym} 3180 80 0 0 {name=p4 lab=u}
C {iopin.sym} -100 -320 2 0 {name=p5 lab=s_in}
C {iopin.sym} -100 160 2 0 {name=p6 lab=s_in_b}
C {iopin.sym} 1000 -320 2 0 {name=p7 lab=s_ref}
C {iopin.sym} 1000 160 2 0 {name=p8 lab=s_ref_b}
C {iopin.sym} 2100 -320 2 0 {name=p9 lab=s_cm}
C {iopin.sym} 2100 160 2 0 {name=p10 lab=s_cm_b}
C {iopin.sym} -300 -640 2 0 {name=p11 lab=avdd}
C {iopin.sym} -300 10 2 0 {name=p12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=MPS_IN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -540 0 0 {name=MPA_IN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 110 -540 0 0 {name=l1 lab=g_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -540 0 0 {name=MPB_IN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -540 0 0 {name=l2 lab=g_cm}
C {sg13g2_pr/cap_cmim.sym} 460 -540 2 0 {name=C_IN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 20 -380 0 0 {name=R_IN w=0.5e-6 l=66e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -290 0 0 {name=MNA_IN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -50 -290 0 0 {name=l3 lab=g_ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -190 0 0 {name=MNB_IN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -50 -190 0 0 {name=l4 lab=g_cm}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -90 0 0 {name=MNS_IN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=MPV_IN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -160 0 0 {name=MNV_IN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -370 3 0 {name=MP_IN l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -210 3 1 {name=MN_IN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -320 3 0 {name=l5 lab=g_in}
C {lab_pin.sym} 700 -190 0 0 {name=l6 lab=vin}
C {lab_wire.sym} 400 -440 0 0 {name=lw0 lab=g_in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -540 0 0 {name=MPS_REF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -540 0 0 {name=MPA_REF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1210 -540 0 0 {name=l7 lab=g_cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -540 0 0 {name=MPB_REF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -540 0 0 {name=l8 lab=g_in}
C {sg13g2_pr/cap_cmim.sym} 1560 -540 2 0 {name=C_REF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1120 -380 0 0 {name=R_REF w=0.5e-6 l=66e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -290 0 0 {name=MNA_REF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -290 0 0 {name=l9 lab=g_cm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -190 0 0 {name=MNB_REF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -190 0 0 {name=l10 lab=g_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -90 0 0 {name=MNS_REF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 0 {name=MPV_REF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -160 0 0 {name=MNV_REF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -370 3 0 {name=MP_REF l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -210 3 1 {name=MN_REF l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -320 3 0 {name=l11 lab=g_ref}
C {lab_pin.sym} 1800 -190 0 0 {name=l12 lab=vrefn}
C {lab_pin.sym} 1120 10 0 0 {name=l13 lab=avss}
C {lab_wire.sym} 1500 -440 0 0 {name=lw1 lab=g_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -540 0 0 {name=MPS_CM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -540 0 0 {name=MPA_CM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2310 -540 0 0 {name=l14 lab=g_in}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -540 0 0 {name=MPB_CM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -540 0 0 {name=l15 lab=g_ref}
C {sg13g2_pr/cap_cmim.sym} 2660 -540 2 0 {name=C_CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2220 -380 0 0 {name=R_CM w=0.5e-6 l=66e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -290 0 0 {name=MNA_CM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 -290 0 0 {name=l16 lab=g_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -190 0 0 {name=MNB_CM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 -190 0 0 {name=l17 lab=g_ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -90 0 0 {name=MNS_CM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -300 0 0 {name=MPV_CM l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -160 0 0 {name=MNV_CM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -370 3 0 {name=MP_CM l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -210 3 1 {name=MN_CM l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -320 3 0 {name=l18 lab=g_cm}
C {lab_pin.sym} 2900 -190 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 2220 10 0 0 {name=l20 lab=avss}
C {lab_wire.sym} 2600 -440 0 0 {name=lw2 lab=g_cm}
