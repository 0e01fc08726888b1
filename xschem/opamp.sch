v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/opamp_sch.tcl; edit that script, not this file} -400 -620 0 0 0.25 0.25 {}
T {UMBIC op-amp: two-stage NMOS-input Miller, rppd nulling resistor} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=avss}
T {tail, two bias units in parallel for 20 uA} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 550 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 20 520 0 0 {name=l8 lab=avss}
T {second tail unit} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=o1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=avss}
T {input pair in weak inversion at 10 uA each;
1600 um2 so that flicker stays small over the 1 ms window} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=avss}
T {matched to M1} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=8u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=avdd}
T {mirror diode, long and strongly inverted
so its gm and noise stay small} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M4 l=8u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l21 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 20 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=avdd}
T {mirror output, matched to M3} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M6 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 820 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=avdd}
T {second stage, 62 uA in moderate inversion
for gm2 near 0.7 mS} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M71 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=avss}
T {output sink, six bias units for 60 uA;
their 0.27 V saturation sets the low end of the swing} 860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=M72 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1080 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1120 330 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 1120 300 0 0 {name=l36 lab=avss}
T {sink unit} 1160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=M73 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=avss}
T {sink unit} 1460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 460 0 0 {name=M74 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l41 lab=out}
C {lab_pin.sym} 780 460 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 820 490 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 820 460 0 0 {name=l44 lab=avss}
T {sink unit} 860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 460 0 0 {name=M75 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1080 460 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1120 490 0 0 {name=l47 lab=avss}
C {lab_pin.sym} 1120 460 0 0 {name=l48 lab=avss}
T {sink unit} 1160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 460 0 0 {name=M76 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1380 460 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1420 490 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 1420 460 0 0 {name=l52 lab=avss}
T {sink unit} 1460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 1200 -170 0 0 {name=l54 lab=z}
T {nulling resistor, about 3.2 kOhm against 1/gm2 = 1.4 kOhm;
the zero it leaves adds lead in the auto-zero loop} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -40 0 0 {name=CC1 model=cap_cmim w=106e-6 l=106e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -70 0 0 {name=l55 lab=z}
C {lab_pin.sym} 1200 -10 0 0 {name=l56 lab=out}
T {Miller cap, two plates for 34 pF; sets GBW near 1 MHz
with gm1 = 0.23 mS and keeps the wideband noise on VINT low} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -40 0 0 {name=CC2 model=cap_cmim w=106e-6 l=106e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -70 0 0 {name=l57 lab=z}
C {lab_pin.sym} 1500 -10 0 0 {name=l58 lab=out}
T {second Cc plate} 1540 -60 0 0 0.2 0.2 {}
