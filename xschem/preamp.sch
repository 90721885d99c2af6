v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Preamp: cascode pair, resistive feedback around the common-source devices} -800 -760 0 0 0.5 0.5 {}
C {devices/ipin.sym} -760 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -760 -560 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -760 -520 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -760 -480 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -760 -440 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} -760 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -760 -360 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} -760 -320 0 0 {name=p8 lab=vcg}
C {devices/iopin.sym} -760 -240 0 0 {name=p9 lab=gate_p}
C {devices/iopin.sym} -760 -200 0 0 {name=p10 lab=gate_n}
T {out_p, out_n: cascode drains; the centre-tapped coil to vdd is placed outside} -800 -300 0 0 0.2 0.2 {}
T {vb: 100 uA in from the bias mirror; none, and the pair is off} -800 -270 0 0 0.2 0.2 {}
T {gate_p, gate_n: the input devices' gates, for the gate coil placed outside} -800 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=800u ng=400 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 mA; wide, so that it stays out of triode on the current peaks with its drain near 0.2 V at slow_cold} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M5 l=0.45u w=20u ng=2 m=320 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {320 units: the gate sits at vdd, so its overdrive on the current peaks sets the common-source device's headroom and the preamp's saturated swing at slow_cold} 130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=0.13u w=800u ng=400 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {8 mA; wide, so that it stays out of triode on the current peaks with its drain near 0.2 V at slow_cold} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=M6 l=0.45u w=20u ng=2 m=320 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l13 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l14 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {320 units: the gate sits at vdd, so its overdrive on the current peaks sets the common-source device's headroom and the preamp's saturated swing at slow_cold} 830 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l17 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1/80 of M1: 100 uA sets 8 mA per side, within the low-range quiescent budget} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=M7 l=0.45u w=20u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l21 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l22 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l23 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1/80 of M5, so M3 sits at the pair's cascode-node voltage} 1530 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -450 0 0 {name=R1 w=2u l=24u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l25 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l26 sig_type=std_logic lab=fp}
T {87 ohm from the common-source drain, which follows the gate at -gm1/gm5 whatever the load: 50 ohm input over the band in both ranges} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -450 0 0 {name=R2 w=2u l=24u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l27 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l28 sig_type=std_logic lab=fn}
T {87 ohm from the common-source drain, which follows the gate at -gm1/gm5 whatever the load: 50 ohm input over the band in both ranges} 790 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -650 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l29 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l30 sig_type=std_logic lab=gate_p}
T {4 pF dc block, -j16 ohm beside RF} 90 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -650 0 0 {name=C2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -680 0 0 {name=l31 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 700 -620 0 0 {name=l32 sig_type=std_logic lab=gate_n}
T {4 pF dc block, -j16 ohm beside RF} 790 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l33 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 0 280 0 0 {name=l34 sig_type=std_logic lab=gate_p}
T {8.5 pF input dc block, largest single MIM} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=C4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l35 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 700 280 0 0 {name=l36 sig_type=std_logic lab=gate_n}
T {8.5 pF input dc block, largest single MIM} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 450 0 0 {name=R3 w=0.5u l=284u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l37 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 480 0 0 {name=l38 sig_type=std_logic lab=gate_p}
T {3.9 kohm bias feed, far above 50 ohm} 90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 450 0 0 {name=R4 w=0.5u l=284u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 420 0 0 {name=l39 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 700 480 0 0 {name=l40 sig_type=std_logic lab=gate_n}
T {3.9 kohm bias feed, far above 50 ohm} 790 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=C5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l42 sig_type=std_logic lab=vss}
T {5 pF, decouples the coil tap} 1490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 450 0 0 {name=C6 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l43 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {5 pF, holds the cascode gates at ac ground beside the devices} 1490 440 0 0 0.2 0.2 {}
