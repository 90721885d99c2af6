v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled charge pump} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=clk}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=vpump}
C {devices/iopin.sym} 240 -120 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {phase 1, three inversions} 340 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MP12 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l9 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {taper of six} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN12 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l13 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MP13 w=72u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l17 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {drives 11 pF within a quarter period} 1940 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN13 w=36u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MP21 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l25 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {phase 2, four inversions} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MN21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l29 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP22 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l33 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l34 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {extra inversion, minimum} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MN22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l37 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l38 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MP23 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l41 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 280 700 0 0 {name=l42 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 670 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 700 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MN23 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l45 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 680 700 0 0 {name=l46 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 720 730 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MP24 w=72u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l49 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l50 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {as MP13} 1140 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MN24 w=36u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l53 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l54 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 700 0 0 {name=CF1 model=cap_cmim w=86u l=86u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l57 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l58 sig_type=std_logic lab=phi1}
T {11 pF: sets the start-up ramp at slow_cold} 1940 745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CF2 model=cap_cmim w=86u l=86u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l59 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l60 sig_type=std_logic lab=phi2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1000 0 0 {name=MS1 w=80u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l62 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l63 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l64 sig_type=std_logic lab=vss}
T {precharge, gate from the unloaded pair so it holds under load} 740 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1000 0 0 {name=MS2 w=80u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l66 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l67 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MT1 w=80u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l69 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l70 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l71 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l72 sig_type=std_logic lab=vpump}
T {transfer} 1540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1000 0 0 {name=MT2 w=80u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l74 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l75 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l76 sig_type=std_logic lab=vpump}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=CR model=cap_cmim w=110u l=110u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l77 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l78 sig_type=std_logic lab=vss}
T {36 pF reservoir carries the enable step} 340 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1300 0 0 {name=CA1 model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l79 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l80 sig_type=std_logic lab=phi1}
T {2 pF, five times the precharge gate it drives} 740 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1300 0 0 {name=CA2 model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l81 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=l82 sig_type=std_logic lab=phi2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MA1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l84 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l85 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l86 sig_type=std_logic lab=vss}
T {unloaded pair, swings vdd to 2 vdd at any load} 1540 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1300 0 0 {name=MA2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l88 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l89 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l90 sig_type=std_logic lab=vss}
