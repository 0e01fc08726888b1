v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UMBIC comparator latch: S_oos, StrongARM, NOR SR hold} -800 -1100 0 0 0.4 0.4 {}
T {S_oos} -600 -960 0 0 0.3 0.3 {}
T {pre-latch stage} 150 -960 0 0 0.3 0.3 {}
T {StrongARM} 1150 -960 0 0 0.3 0.3 {}
T {set and reset buffers} 2200 -960 0 0 0.3 0.3 {}
T {NOR SR hold: set sets q, reset clears it, both low hold} 2560 -1020 0 0 0.3 0.3 {}
T {clock buffer} 640 400 0 0 0.3 0.3 {}
T {small gates against Coos (2 pF), so the injected charge
is about 1 mV common mode; a few kOhm is plenty for 64 us of AZ} -800 620 0 0 0.2 0.2 {}
T {about 85 kOhm: gain near 9 at tt, and the latch
inputs sit 0.4 V below AVDD; it also keeps the
latch kick off the Coos plates} 240 -460 0 0 0.2 0.2 {}
T {192 um2 each, a static pair near weak inversion:
about 1 mV sigma at the Coos plates, which the preamp
divides by 21 or more; the latch behind it by 5 to 12 more} -200 40 0 0 0.2 0.2 {}
T {one bias unit, 10 uA} 460 190 0 0 0.2 0.2 {}
T {M7 to M10 precharge both sides to AVDD while clk is low, so no
decision is remembered into the next strobe. They are weak and long
because they still conduct while the tail turns on, where their
mismatch adds straight to the latch offset.
2u/2u has the strength of 1u/1u and half its mismatch} 1800 -780 0 0 0.2 0.2 {}
T {M3 to M6 cross-coupled pair, 8u/0.9u and 8u/0.8u:
the W/L of 4u/0.45u and 4u/0.4u at four times the area,
so half the mismatch; the decision still takes a few ns} 1800 -440 0 0 0.2 0.2 {}
T {input pair, 96u/2u: four times the area of 24u/2u for half
the threshold mismatch, and twice the gm, which also divides
the offset of M3 to M10 behind it} 1640 40 0 0 0.2 0.2 {}
T {clocked tail, wide so the pair sees a hard ground} 1360 190 0 0 0.2 0.2 {}
T {two inverters turn the 5 ns strobe edge into a sub-ns one,
which keeps the precharge and the tail from fighting for long} 600 830 0 0 0.2 0.2 {}
T {equal inverters on setn and resetn. Both sit in the same state at every strobe,
so the StrongARM sees the same load whatever q holds. Driving the SR gates
directly gave about 9 mV of hysteresis at the latch input} 2200 830 0 0 0.2 0.2 {}
T {two equal NOR gates; the PMOS stacks are
twice as wide to balance the series pair} 2800 -300 0 0 0.2 0.2 {}
N -800 -800 220 -800 {}
N 220 -800 580 -800 {}
N 580 -800 920 -800 {}
N 920 -800 960 -800 {}
N 960 -800 1060 -800 {}
N 1060 -800 1100 -800 {}
N 1100 -800 1500 -800 {}
N 1500 -800 1540 -800 {}
N 1540 -800 1640 -800 {}
N 1640 -800 1680 -800 {}
N 1680 -800 2320 -800 {}
N 2320 -800 2360 -800 {}
N 2360 -800 2620 -800 {}
N 2620 -800 2660 -800 {}
N 2660 -800 3120 -800 {}
N 3120 -800 3160 -800 {}
N 3160 -800 3420 -800 {}
N 3420 -800 3460 -800 {}
N -800 800 400 800 {}
N 400 800 440 800 {}
N 440 800 720 800 {}
N 720 800 760 800 {}
N 760 800 1000 800 {}
N 1000 800 1040 800 {}
N 1040 800 1300 800 {}
N 1300 800 1340 800 {}
N 1340 800 2320 800 {}
N 2320 800 2360 800 {}
N 2360 800 2620 800 {}
N 2620 800 2660 800 {}
N 2660 800 2820 800 {}
N 2820 800 2860 800 {}
N 2860 800 3120 800 {}
N 3120 800 3160 800 {}
N 3160 800 3420 800 {}
N 3420 800 3460 800 {}
N 3460 800 3620 800 {}
N 3620 800 3660 800 {}
N -800 0 -500 0 {}
N -500 0 180 0 {}
N -430 -300 -500 -300 {}
N -500 -300 -500 -200 {}
N -500 -200 -500 -100 {}
N -500 -100 -500 0 {}
N -430 -100 -500 -100 {}
N -370 -300 -300 -300 {}
N -300 -300 -300 -200 {}
N -300 -200 -300 -100 {}
N -300 -100 -370 -100 {}
N -300 -200 -240 -200 {}
N -400 -260 -400 -230 {}
N -400 -140 -400 -170 {}
N -400 -300 -400 -330 {}
N -400 -100 -400 -70 {}
N -800 200 -500 200 {}
N -430 300 -500 300 {}
N -500 200 -500 300 {}
N -500 300 -500 400 {}
N -500 400 -500 500 {}
N -500 500 -430 500 {}
N -370 300 -300 300 {}
N -300 300 -300 400 {}
N -300 400 -300 500 {}
N -300 500 -370 500 {}
N -300 400 -240 400 {}
N -400 340 -400 370 {}
N -400 460 -400 430 {}
N -400 300 -400 270 {}
N -400 500 -400 530 {}
N 220 -230 220 -800 {}
N 580 -230 580 -800 {}
N 220 -170 220 -100 {}
N 220 -100 220 -30 {}
N 580 -170 580 -100 {}
N 580 -100 580 -30 {}
N 220 0 260 0 {}
N 580 0 540 0 {}
N 620 0 660 0 {}
N 220 30 220 100 {}
N 220 100 400 100 {}
N 400 100 580 100 {}
N 580 100 580 30 {}
N 400 100 400 170 {}
N 400 230 400 800 {}
N 400 200 440 200 {}
N 440 200 440 800 {}
N 360 200 320 200 {}
N 580 -100 700 -100 {}
N 700 -100 800 -100 {}
N 800 -100 800 0 {}
N 800 0 1060 0 {}
N 680 480 720 480 {}
N 720 480 760 480 {}
N 760 480 1000 480 {}
N 1000 480 1040 480 {}
N 720 530 720 480 {}
N 720 560 760 560 {}
N 760 560 760 480 {}
N 720 730 720 800 {}
N 720 700 760 700 {}
N 760 700 760 800 {}
N 680 560 640 560 {}
N 640 560 640 630 {}
N 640 630 640 700 {}
N 640 700 680 700 {}
N 560 630 640 630 {}
N 720 590 720 630 {}
N 720 630 720 670 {}
N 720 630 820 630 {}
N 820 630 920 630 {}
N 1000 530 1000 480 {}
N 1000 560 1040 560 {}
N 1040 560 1040 480 {}
N 1000 730 1000 800 {}
N 1000 700 1040 700 {}
N 1040 700 1040 800 {}
N 960 560 920 560 {}
N 920 560 920 630 {}
N 920 630 920 700 {}
N 920 700 960 700 {}
N 1000 590 1000 630 {}
N 1000 630 1000 670 {}
N 1000 630 1180 630 {}
N 1180 630 1180 200 {}
N 1180 200 1260 200 {}
N 920 -680 920 -800 {}
N 920 -650 960 -650 {}
N 960 -650 960 -800 {}
N 880 -650 840 -650 {}
N 920 -620 920 -550 {}
N 920 -550 1000 -550 {}
N 1000 -550 1100 -550 {}
N 1100 -680 1100 -800 {}
N 1100 -650 1060 -650 {}
N 1060 -650 1060 -800 {}
N 1500 -680 1500 -800 {}
N 1500 -650 1540 -650 {}
N 1540 -650 1540 -800 {}
N 1680 -680 1680 -800 {}
N 1680 -650 1640 -650 {}
N 1640 -650 1640 -800 {}
N 1720 -650 1760 -650 {}
N 1100 -620 1100 -550 {}
N 1100 -550 1100 -430 {}
N 1500 -620 1500 -490 {}
N 1500 -490 1500 -430 {}
N 1140 -650 1200 -650 {}
N 1200 -650 1200 -490 {}
N 1200 -490 1200 -400 {}
N 1140 -400 1200 -400 {}
N 1200 -490 1500 -490 {}
N 1460 -650 1400 -650 {}
N 1400 -650 1400 -550 {}
N 1400 -550 1400 -400 {}
N 1400 -400 1460 -400 {}
N 1400 -550 1100 -550 {}
N 1680 -620 1680 -490 {}
N 1680 -490 1500 -490 {}
N 1680 -490 1900 -490 {}
N 1900 -490 2260 -490 {}
N 1100 -400 1060 -400 {}
N 1500 -400 1540 -400 {}
N 1100 -370 1100 -250 {}
N 1100 -250 1100 -30 {}
N 1500 -370 1500 -250 {}
N 1500 -250 1500 -30 {}
N 920 -310 920 -340 {}
N 920 -340 960 -340 {}
N 920 -280 960 -280 {}
N 960 -280 960 -340 {}
N 880 -280 840 -280 {}
N 920 -250 1000 -250 {}
N 1000 -250 1100 -250 {}
N 1680 -310 1680 -340 {}
N 1680 -340 1640 -340 {}
N 1680 -280 1640 -280 {}
N 1640 -280 1640 -340 {}
N 1720 -280 1760 -280 {}
N 1680 -250 1600 -250 {}
N 1600 -250 1500 -250 {}
N 1100 0 1140 0 {}
N 1500 0 1460 0 {}
N 1540 0 1580 0 {}
N 1100 30 1100 100 {}
N 1100 100 1300 100 {}
N 1300 100 1500 100 {}
N 1500 100 1500 30 {}
N 1300 100 1300 170 {}
N 1300 230 1300 800 {}
N 1300 200 1340 200 {}
N 1340 200 1340 800 {}
N 2320 -680 2320 -800 {}
N 2320 -650 2360 -650 {}
N 2360 -650 2360 -800 {}
N 2320 680 2320 800 {}
N 2320 650 2360 650 {}
N 2360 650 2360 800 {}
N 2280 -650 2260 -650 {}
N 2260 -650 2260 -490 {}
N 2260 -490 2260 650 {}
N 2260 650 2280 650 {}
N 2320 -620 2320 0 {}
N 2320 0 2320 620 {}
N 2320 0 2440 0 {}
N 2440 0 2560 0 {}
N 2620 -680 2620 -800 {}
N 2620 -650 2660 -650 {}
N 2660 -650 2660 -800 {}
N 2620 -620 2620 -550 {}
N 2620 -550 2620 -480 {}
N 2620 -450 2660 -450 {}
N 2660 -450 2660 -650 {}
N 2620 -420 2620 -200 {}
N 2620 -200 2620 0 {}
N 2620 0 2620 500 {}
N 2620 500 2620 620 {}
N 2620 500 2820 500 {}
N 2820 500 2820 620 {}
N 2620 680 2620 800 {}
N 2620 650 2660 650 {}
N 2660 650 2660 800 {}
N 2820 680 2820 800 {}
N 2820 650 2860 650 {}
N 2860 650 2860 800 {}
N 2580 -450 2560 -450 {}
N 2560 -450 2560 0 {}
N 2560 0 2560 650 {}
N 2560 650 2580 650 {}
N 2580 -650 2540 -650 {}
N 2780 650 2740 650 {}
N 2620 -200 2950 -200 {}
N 3120 -680 3120 -800 {}
N 3120 -650 3160 -650 {}
N 3160 -650 3160 -800 {}
N 3120 680 3120 800 {}
N 3120 650 3160 650 {}
N 3160 650 3160 800 {}
N 3080 -650 3060 -650 {}
N 3060 -650 3060 0 {}
N 3060 0 3060 650 {}
N 3060 650 3080 650 {}
N 3000 0 3060 0 {}
N 3120 -620 3120 0 {}
N 3120 0 3120 620 {}
N 3120 0 3240 0 {}
N 3240 0 3360 0 {}
N 3420 -680 3420 -800 {}
N 3420 -650 3460 -650 {}
N 3460 -650 3460 -800 {}
N 3420 -620 3420 -550 {}
N 3420 -550 3420 -480 {}
N 3420 -450 3460 -450 {}
N 3460 -450 3460 -650 {}
N 3420 -420 3420 0 {}
N 3420 0 3420 500 {}
N 3420 500 3420 620 {}
N 3420 500 3620 500 {}
N 3620 500 3620 620 {}
N 3420 680 3420 800 {}
N 3420 650 3460 650 {}
N 3460 650 3460 800 {}
N 3620 680 3620 800 {}
N 3620 650 3660 650 {}
N 3660 650 3660 800 {}
N 3380 -450 3360 -450 {}
N 3360 -450 3360 0 {}
N 3360 0 3360 650 {}
N 3360 650 3380 650 {}
N 3380 -650 3340 -650 {}
N 3580 650 3540 650 {}
N 3420 0 3560 0 {}
C {iopin.sym} -800 0 2 0 {name=p1 lab=inp}
C {iopin.sym} -800 200 2 0 {name=p2 lab=inn}
C {iopin.sym} 560 630 2 0 {name=p3 lab=clk}
C {iopin.sym} -800 -600 2 0 {name=p4 lab=oos}
C {iopin.sym} -800 -560 2 0 {name=p5 lab=oos_b}
C {iopin.sym} -800 -520 2 0 {name=p6 lab=vb}
C {iopin.sym} -800 -480 2 0 {name=p10 lab=vbn}
C {iopin.sym} 2950 -200 0 0 {name=p7 lab=q}
C {iopin.sym} -800 -800 2 0 {name=p8 lab=avdd}
C {iopin.sym} -800 800 2 0 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -120 3 1 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -280 1 1 {name=MS2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 480 3 1 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 320 1 1 {name=MS4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 560 0 0 {name=MB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 560 0 0 {name=MB3 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 700 0 0 {name=MB4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -650 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -650 0 1 {name=M5 l=0.8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -650 0 0 {name=M6 l=0.8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -650 0 1 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -280 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -400 0 1 {name=M3 l=0.9u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -400 0 0 {name=M4 l=0.9u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -280 0 1 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M1 l=2u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 1 {name=M2 l=2u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=M0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -650 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 650 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -650 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 650 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -650 0 0 {name=M15 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -450 0 0 {name=M16 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 650 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 650 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -650 0 0 {name=M19 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -450 0 0 {name=M20 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 650 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 650 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MG1 l=2u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 1 {name=MG2 l=2u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=MGT l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 220 -200 0 0 {name=RG1 w=1e-6 l=60e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 -200 0 0 {name=RG2 w=1e-6 l=60e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -230 0 0 {name=l1 lab=oos_b}
C {lab_pin.sym} -400 -170 0 0 {name=l2 lab=oos}
C {lab_pin.sym} -400 -330 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} -400 -70 0 0 {name=l4 lab=avss}
C {lab_pin.sym} -240 -200 2 0 {name=l5 lab=vb}
C {lab_pin.sym} -400 370 0 0 {name=l6 lab=oos_b}
C {lab_pin.sym} -400 430 0 0 {name=l7 lab=oos}
C {lab_pin.sym} -400 270 0 0 {name=l8 lab=avdd}
C {lab_pin.sym} -400 530 0 0 {name=l9 lab=avss}
C {lab_pin.sym} -240 400 2 0 {name=l10 lab=vb}
C {lab_pin.sym} 260 0 2 0 {name=l11 lab=avss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=avss}
C {lab_pin.sym} 660 0 2 0 {name=l13 lab=inn}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=vbn}
C {lab_wire.sym} 220 -100 0 0 {name=l15 lab=gn}
C {lab_wire.sym} 700 -100 0 0 {name=l16 lab=gp}
C {lab_wire.sym} 400 100 0 0 {name=l17 lab=gtail}
C {lab_pin.sym} 680 480 0 0 {name=l18 lab=avdd}
C {lab_wire.sym} 820 630 0 0 {name=l19 lab=clkb}
C {lab_wire.sym} 1180 630 0 0 {name=l20 lab=clki}
C {lab_pin.sym} 840 -650 0 0 {name=l21 lab=clki}
C {lab_pin.sym} 1760 -650 2 0 {name=l22 lab=clki}
C {lab_pin.sym} 840 -280 0 0 {name=l23 lab=clki}
C {lab_pin.sym} 1760 -280 2 0 {name=l24 lab=clki}
C {lab_pin.sym} 960 -340 2 0 {name=l25 lab=avdd}
C {lab_pin.sym} 1640 -340 0 0 {name=l26 lab=avdd}
C {lab_wire.sym} 1000 -550 0 0 {name=l27 lab=setn}
C {lab_wire.sym} 1900 -490 0 0 {name=l28 lab=resetn}
C {lab_wire.sym} 1000 -250 0 0 {name=l29 lab=drainp}
C {lab_wire.sym} 1600 -250 0 0 {name=l30 lab=drainn}
C {lab_pin.sym} 1060 -400 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 1540 -400 2 0 {name=l32 lab=avss}
C {lab_pin.sym} 1140 0 2 0 {name=l33 lab=avss}
C {lab_pin.sym} 1460 0 0 0 {name=l34 lab=avss}
C {lab_pin.sym} 1580 0 2 0 {name=l35 lab=gn}
C {lab_wire.sym} 1300 100 0 0 {name=l36 lab=tail}
C {lab_wire.sym} 2440 0 0 0 {name=l37 lab=reset}
C {lab_wire.sym} 2620 -550 0 0 {name=l38 lab=stackq}
C {lab_pin.sym} 2540 -650 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 2740 650 0 0 {name=l40 lab=qb}
C {lab_pin.sym} 3000 0 0 0 {name=l41 lab=setn}
C {lab_wire.sym} 3240 0 0 0 {name=l42 lab=set}
C {lab_wire.sym} 3420 -550 0 0 {name=l43 lab=stackqb}
C {lab_pin.sym} 3340 -650 0 0 {name=l44 lab=q}
C {lab_pin.sym} 3540 650 0 0 {name=l45 lab=q}
C {lab_pin.sym} 3560 0 2 0 {name=l46 lab=qb}
