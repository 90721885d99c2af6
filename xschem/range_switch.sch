v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Range switch} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=on}
C {ipin.sym} 0 30 0 0 {name=p2 lab=on_b}
C {opin.sym} 0 60 0 0 {name=p3 lab=cg}
C {iopin.sym} 0 90 0 0 {name=p4 lab=da}
C {iopin.sym} 0 120 0 0 {name=p5 lab=db}
C {iopin.sym} 0 135 0 0 {name=p10 lab=vcg}
C {iopin.sym} 0 150 0 0 {name=p6 lab=vdd}
T {no device here uses vdd since the driver moved to vcg. The port stays so the core keeps one wiring} 40 150 0 0 0.2 0.2 {}
C {iopin.sym} 0 180 0 0 {name=p7 lab=vss}
C {ipin.sym} 0 210 0 0 {name=p8 lab=trim}
C {ipin.sym} 0 240 0 0 {name=p9 lab=trim_b}
T {cascode gate driver} 260 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=M1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 um charges the 18 pF decoupling from 0 V to 95% of a 1.3 V vcg in about 240 ns at slow_cold and 130 ns at fast_hot. The slow edge eases the droop of vcg when pairs switch on} 340 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -90 0 1 {name=l1 lab=vcg}
C {lab_pin.sym} 280 -60 0 0 {name=l2 lab=shift_b}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=cg}
C {lab_pin.sym} 320 -60 0 1 {name=l4 lab=vcg}
T {level shifter to vcg} 260 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {LV, since vcg stays under 1.5 V. Long and weak, so the inputs flip the latch from a 1.08 V supply, and its low threshold holds shift_b at vcg early in the ramp of vcg} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 310 0 1 {name=l41 lab=vcg}
C {lab_pin.sym} 280 340 0 0 {name=l42 lab=shift}
C {lab_pin.sym} 320 370 0 1 {name=l43 lab=shift_b}
C {lab_pin.sym} 320 340 0 1 {name=l44 lab=vcg}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M6} 640 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 310 0 1 {name=l45 lab=vcg}
C {lab_pin.sym} 580 340 0 0 {name=l46 lab=shift_b}
C {lab_pin.sym} 620 370 0 1 {name=l47 lab=shift}
C {lab_pin.sym} 620 340 0 1 {name=l48 lab=vcg}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length leaks least when off (about 12 nA at fast_hot) and far outdrives M6 and M7} 340 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=shift_b}
C {lab_pin.sym} 280 480 0 0 {name=l50 lab=on}
C {lab_pin.sym} 320 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 450 0 1 {name=l53 lab=shift}
C {lab_pin.sym} 580 480 0 0 {name=l54 lab=on_b}
C {lab_pin.sym} 620 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 480 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds cg at vss, so the pair carries no current} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=cg}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=on_b}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=110e-6 l=110e-6 m=1 spiceprefix=X}
T {18 pF: the gates of 12 mm of cascode would drag a smaller cap along with the sources' second harmonic} 630 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=cg}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {primary short} 860 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 -60 0 0 {name=C2 model=cap_cmim w=110e-6 l=110e-6 m=1 spiceprefix=X}
T {18 pF, about 3.6 ohm at 2.45 GHz} 930 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -90 0 0 {name=l11 lab=da}
C {lab_pin.sym} 900 -30 0 0 {name=l12 lab=sa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 60 0 0 {name=M3 l=0.45u w=50u ng=5 m=40 model=sg13_hv_nmos spiceprefix=X}
T {two 2 mm HV in series, in 50 um units: each takes half of the 3 V differential drain peak when off. A single instance here would load the drains through its gate resistance} 1140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 30 0 1 {name=l13 lab=sa}
C {lab_pin.sym} 1080 60 0 0 {name=l14 lab=on_b}
C {lab_pin.sym} 1120 90 0 1 {name=l15 lab=sm}
C {lab_pin.sym} 1120 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 260 0 0 {name=M5 l=0.45u w=50u ng=5 m=40 model=sg13_hv_nmos spiceprefix=X}
T {as M3} 1140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 230 0 1 {name=l35 lab=sm}
C {lab_pin.sym} 1080 260 0 0 {name=l36 lab=on_b}
C {lab_pin.sym} 1120 290 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 1120 260 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rsil.sym} 1400 300 0 0 {name=R5 w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {as R1, for the midpoint} 1430 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 270 0 0 {name=l39 lab=on}
C {lab_pin.sym} 1400 330 0 0 {name=l40 lab=sm}
C {sg13g2_pr/cap_cmim.sym} 900 180 0 0 {name=C3 model=cap_cmim w=110e-6 l=110e-6 m=1 spiceprefix=X}
T {as C2} 930 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 150 0 0 {name=l17 lab=sb}
C {lab_pin.sym} 900 210 0 0 {name=l18 lab=db}
C {sg13g2_pr/rsil.sym} 1400 -60 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {about 2.8 kohm: biases the short from on, far above its 3.6 ohm path} 1430 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -90 0 0 {name=l19 lab=on}
C {lab_pin.sym} 1400 -30 0 0 {name=l20 lab=sa}
C {sg13g2_pr/rsil.sym} 1400 120 0 0 {name=R2 w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {as R1} 1430 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 90 0 0 {name=l21 lab=on}
C {lab_pin.sym} 1400 150 0 0 {name=l22 lab=sb}
T {drain trim} 1660 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -60 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: brings the low range's drain load of the drawn core within 20 degrees of real at every corner and crossing} 1730 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -90 0 0 {name=l23 lab=da}
C {lab_pin.sym} 1700 -30 0 0 {name=l24 lab=ta}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 60 0 0 {name=M4 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {closed in the low range only} 1940 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 30 0 1 {name=l25 lab=ta}
C {lab_pin.sym} 1880 60 0 0 {name=l26 lab=trim}
C {lab_pin.sym} 1920 90 0 1 {name=l27 lab=tb}
C {lab_pin.sym} 1920 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 180 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {as C4} 1730 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 150 0 0 {name=l29 lab=tb}
C {lab_pin.sym} 1700 210 0 0 {name=l30 lab=db}
C {sg13g2_pr/rsil.sym} 2200 -60 0 0 {name=R3 w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {biases the open trim switch off from trim_b} 2230 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -90 0 0 {name=l31 lab=trim_b}
C {lab_pin.sym} 2200 -30 0 0 {name=l32 lab=ta}
C {sg13g2_pr/rsil.sym} 2200 120 0 0 {name=R4 w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {as R3} 2230 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 90 0 0 {name=l33 lab=trim_b}
C {lab_pin.sym} 2200 150 0 0 {name=l34 lab=tb}
