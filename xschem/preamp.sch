v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Preamp: resistive-feedback CS pair} -800 -760 0 0 0.5 0.5 {}
C {devices/ipin.sym} -760 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -760 -560 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -760 -520 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -760 -480 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -760 -440 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} -760 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -760 -360 0 0 {name=p7 lab=vss}
T {out_p, out_n: drains; the centre-tapped coil to vdd is placed outside} -800 -300 0 0 0.2 0.2 {}
T {vb: 100 uA in from the bias mirror; none, and the pair is off} -800 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 mA, gm for Apre near 3 with a 50 ohm input} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 mA, gm for Apre near 3 with a 50 ohm input} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1/69 of M1: 100 uA sets 8 mA per side, which leaves the core room in the low-range quiescent budget} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -250 0 0 {name=R1 w=2u l=63u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l14 sig_type=std_logic lab=fp}
T {224 ohm: 50 ohm input at a gain of 3} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -250 0 0 {name=R2 w=2u l=63u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l15 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l16 sig_type=std_logic lab=fn}
T {224 ohm: 50 ohm input at a gain of 3} 790 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l17 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l18 sig_type=std_logic lab=gp}
T {4 pF dc block, -j16 ohm beside RF} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -450 0 0 {name=C2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l19 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l20 sig_type=std_logic lab=gn}
T {4 pF dc block, -j16 ohm beside RF} 790 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l21 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 0 280 0 0 {name=l22 sig_type=std_logic lab=gp}
T {8.5 pF input dc block, largest single MIM} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=C4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l23 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 700 280 0 0 {name=l24 sig_type=std_logic lab=gn}
T {8.5 pF input dc block, largest single MIM} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 450 0 0 {name=R3 w=0.5u l=284u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l25 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 480 0 0 {name=l26 sig_type=std_logic lab=gp}
T {3.9 kohm bias feed, far above 50 ohm} 90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 450 0 0 {name=R4 w=0.5u l=284u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 420 0 0 {name=l27 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 700 480 0 0 {name=l28 sig_type=std_logic lab=gn}
T {3.9 kohm bias feed, far above 50 ohm} 790 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=C5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {5 pF, decouples the coil tap} 1490 240 0 0 0.2 0.2 {}
