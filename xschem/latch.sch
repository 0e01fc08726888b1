v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC comparator latch: S_oos, StrongARM, NOR SR hold} -300 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -300 -920 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -890 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -860 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 -830 0 0 {name=p4 lab=oos}
C {iopin.sym} -300 -800 0 0 {name=p5 lab=oos_b}
C {iopin.sym} -300 -770 0 0 {name=p6 lab=vb}
C {iopin.sym} -300 -740 0 0 {name=p10 lab=vbn}
C {iopin.sym} -300 -710 0 0 {name=p7 lab=q}
C {iopin.sym} -300 -680 0 0 {name=p8 lab=avdd}
C {iopin.sym} -300 -650 0 0 {name=p9 lab=avss}
T {S_oos} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=oos}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MS2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=oos_b}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=oos}
C {lab_pin.sym} 620 -570 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MS4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=oos_b}
C {lab_pin.sym} 920 -630 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=avdd}
T {small gates against Coos (2 pF), so the injected charge
is about 1 mV common mode; a few kOhm is plenty for 64 us of AZ} 960 -620 0 0 0.2 0.2 {}
T {StrongARM} 0 -140 0 0 0.3 0.3 {}
T {clock buffer} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l109 lab=clkb}
C {lab_pin.sym} -20 -360 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 20 -390 0 0 {name=l111 lab=avdd}
C {lab_pin.sym} 20 -360 0 0 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l113 lab=clkb}
C {lab_pin.sym} -20 -240 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 20 -210 0 0 {name=l115 lab=avss}
C {lab_pin.sym} 20 -240 0 0 {name=l116 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=MB3 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l117 lab=clki}
C {lab_pin.sym} 280 -360 0 0 {name=l118 lab=clkb}
C {lab_pin.sym} 320 -390 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 320 -360 0 0 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -240 0 0 {name=MB4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l121 lab=clki}
C {lab_pin.sym} 280 -240 0 0 {name=l122 lab=clkb}
C {lab_pin.sym} 320 -210 0 0 {name=l123 lab=avss}
C {lab_pin.sym} 320 -240 0 0 {name=l124 lab=avss}
T {two inverters turn the 5 ns strobe edge into a sub-ns one,
which keeps the precharge and the tail from fighting for long} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=setn}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=clki}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=setn}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=resetn}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=resetn}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=setn}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l29 lab=resetn}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=avdd}
T {M7 to M10 precharge both sides to AVDD while clk is low, so no
decision is remembered into the next strobe. They are weak and long
because they still conduct while the tail turns on, where their
mismatch adds straight to the latch offset} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=drainp}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clki}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=setn}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=resetn}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=drainp}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=resetn}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=setn}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=drainn}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=drainn}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 920 170 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=avdd}
T {M3 to M6 cross-coupled pair, short for speed;
the input pair ahead of them divides their offset} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M1 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=drainp}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M2 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=drainn}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=avss}
T {input pair, 48 um2 each: about 3.4 mV sigma of offset,
divided by the pre-latch stage and the preamp} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 600 0 0 {name=M0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 430 600 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 470 630 0 0 {name=l59 lab=avss}
C {lab_pin.sym} 470 600 0 0 {name=l60 lab=avss}
T {clocked tail, wide so the pair sees a hard ground} 510 590 0 0 0.2 0.2 {}
T {set and reset buffers} 1300 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 0 {name=l61 lab=set}
C {lab_pin.sym} 1280 -400 0 0 {name=l62 lab=setn}
C {lab_pin.sym} 1320 -430 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} 1320 -400 0 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -250 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l65 lab=set}
C {lab_pin.sym} 1280 -250 0 0 {name=l66 lab=setn}
C {lab_pin.sym} 1320 -220 0 0 {name=l67 lab=avss}
C {lab_pin.sym} 1320 -250 0 0 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l69 lab=reset}
C {lab_pin.sym} 1580 -400 0 0 {name=l70 lab=resetn}
C {lab_pin.sym} 1620 -430 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 1620 -400 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -250 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l73 lab=reset}
C {lab_pin.sym} 1580 -250 0 0 {name=l74 lab=resetn}
C {lab_pin.sym} 1620 -220 0 0 {name=l75 lab=avss}
C {lab_pin.sym} 1620 -250 0 0 {name=l76 lab=avss}
T {equal inverters on setn and resetn. Both sit in the same state at every strobe,
so the StrongARM sees the same load whatever q holds. Driving the SR gates
directly gave about 9 mV of hysteresis at the latch input} 1660 -420 0 0 0.2 0.2 {}
T {NOR SR hold: set sets q, reset clears it, both low hold} 1300 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M15 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l77 lab=stackq}
C {lab_pin.sym} 1280 0 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1320 -30 0 0 {name=l79 lab=avdd}
C {lab_pin.sym} 1320 0 0 0 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=M16 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1280 200 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 1320 170 0 0 {name=l83 lab=stackq}
C {lab_pin.sym} 1320 200 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=reset}
C {lab_pin.sym} 1320 430 0 0 {name=l87 lab=avss}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1580 400 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1620 430 0 0 {name=l91 lab=avss}
C {lab_pin.sym} 1620 400 0 0 {name=l92 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=M19 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l93 lab=stackqb}
C {lab_pin.sym} 1880 0 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1920 -30 0 0 {name=l95 lab=avdd}
C {lab_pin.sym} 1920 0 0 0 {name=l96 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 200 0 0 {name=M20 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 1880 200 0 0 {name=l98 lab=set}
C {lab_pin.sym} 1920 170 0 0 {name=l99 lab=stackqb}
C {lab_pin.sym} 1920 200 0 0 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 400 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 1880 400 0 0 {name=l102 lab=set}
C {lab_pin.sym} 1920 430 0 0 {name=l103 lab=avss}
C {lab_pin.sym} 1920 400 0 0 {name=l104 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 2180 400 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2220 430 0 0 {name=l107 lab=avss}
C {lab_pin.sym} 2220 400 0 0 {name=l108 lab=avss}
T {two equal NOR gates; the PMOS stacks are
twice as wide to balance the series pair} 2260 180 0 0 0.2 0.2 {}
T {pre-latch stage} 1200 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -450 0 0 {name=MG1 l=2u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 0 {name=l201 lab=gn}
C {lab_pin.sym} 1180 -450 0 0 {name=l202 lab=inp}
C {lab_pin.sym} 1220 -420 0 0 {name=l203 lab=gtail}
C {lab_pin.sym} 1220 -450 0 0 {name=l204 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -450 0 0 {name=MG2 l=2u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 0 {name=l205 lab=gp}
C {lab_pin.sym} 1480 -450 0 0 {name=l206 lab=inn}
C {lab_pin.sym} 1520 -420 0 0 {name=l207 lab=gtail}
C {lab_pin.sym} 1520 -450 0 0 {name=l208 lab=avss}
T {192 um2 each, a static pair near weak inversion:
about 1 mV sigma at the Coos plates, which the preamp
divides by 21 or more; the latch behind it by 5 to 12 more} 1560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -300 0 0 {name=MGT l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -330 0 0 {name=l209 lab=gtail}
C {lab_pin.sym} 1330 -300 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 1370 -270 0 0 {name=l211 lab=avss}
C {lab_pin.sym} 1370 -300 0 0 {name=l212 lab=avss}
T {one bias unit, 10 uA} 1410 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -650 0 0 {name=RG1 w=1e-6 l=60e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -680 0 0 {name=l213 lab=avdd}
C {lab_pin.sym} 1200 -620 0 0 {name=l214 lab=gn}
C {sg13g2_pr/rhigh.sym} 1500 -650 0 0 {name=RG2 w=1e-6 l=60e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -680 0 0 {name=l215 lab=avdd}
C {lab_pin.sym} 1500 -620 0 0 {name=l216 lab=gp}
T {about 85 kOhm: gain near 9 at tt, and the latch
inputs sit 0.4 V below AVDD; it also keeps the
latch kick off the Coos plates} 1540 -670 0 0 0.2 0.2 {}
