v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC comparator preamp: NMOS pair, rhigh loads, output clamp} -300 -560 0 0 0.4 0.4 {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -450 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -420 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -390 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -360 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -330 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 -300 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=avss}
T {input pair, 160 um2 each for offset and flicker;
5 uA each puts it near weak inversion, gm/Id about 19} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 130 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 170 230 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 170 200 0 0 {name=l12 lab=avss}
T {tail, one bias unit (10 uA)} 210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -250 0 0 {name=R1 w=1e-6 l=165e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 0 -220 0 0 {name=l14 lab=outn}
C {sg13g2_pr/rhigh.sym} 300 -250 0 0 {name=R2 w=1e-6 l=165e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 300 -220 0 0 {name=l16 lab=outp}
T {about 230 kOhm, 1.25 V drop at 5 uA sets the gain near 25;
1 um wide for matching} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 700 -220 0 0 {name=l18 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 900 -220 0 0 {name=l20 lab=avss}
T {0.3 pF each with the latch load
puts the pole near 1.8 MHz} 940 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 920 130 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 920 100 0 0 {name=l28 lab=avss}
T {diode clamp near 1 V differential, off below 0.6 V.
It keeps the latch-side plates of Coos inside the rails
in overload, where the kick of the latch inputs would
otherwise forward-bias the S_oos junctions and move the stored zero} 940 80 0 0 0.2 0.2 {}
