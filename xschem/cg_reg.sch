v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode rail regulator} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=en}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 240 -120 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 360 -120 0 0 {name=p3 lab=vcg}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=vpump}
C {devices/opin.sym} 600 -120 0 0 {name=p5 lab=vhi}
C {devices/opin.sym} 720 -120 0 0 {name=p6 lab=vlo}
C {devices/opin.sym} 840 -120 0 0 {name=p7 lab=ref_ok}
C {devices/iopin.sym} 960 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 1080 -120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MI w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {20 uA input diode, pin near 0.5 V} 340 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MSR w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 uA for the reference} 740 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MCR w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l11 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode keeps the thin-oxide drain under vdd} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPD w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l15 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=vpump}
T {reference mirror from vpump} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MPR w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l17 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vpump}
C {sg13g2_pr/rsil.sym} 300 400 0 0 {name=RA w=1u l=870u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 430 0 0 {name=l22 sig_type=std_logic lab=vhi}
T {6 kohm: rail_ok sets 0.12 V under the reference, inside 0.5 us at slow devices and 85 C} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 700 400 0 0 {name=RB w=1u l=2255u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 370 0 0 {name=l23 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 700 430 0 0 {name=l24 sig_type=std_logic lab=vlo}
T {15.5 kohm: hysteresis; vcg's deepest droop at enable stays above vlo} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1100 400 0 0 {name=RC w=1u l=1015u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l25 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l26 sig_type=std_logic lab=vrep}
T {7 kohm: rail_ok clears here; 28.5 kohm in all holds vcg over 1.2 V at fast devices and low supply} 1140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MREP w=2.67u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l27 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l28 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {7.5 uA/um, the core's knee density} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=MCL w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l31 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l32 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l33 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l34 sig_type=std_logic lab=vref}
T {clamp across the string: limits it near 0.5 V when hot, depends on no resistor} 1940 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MT w=6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l35 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 280 700 0 0 {name=l36 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 730 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l38 sig_type=std_logic lab=vss}
T {30 uA tail} 340 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MTS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 700 0 0 {name=l40 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 720 730 0 0 {name=l41 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 720 700 0 0 {name=l42 sig_type=std_logic lab=vss}
T {pass device stays off until the reference is up} 740 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=M1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l44 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l46 sig_type=std_logic lab=vss}
T {input pair, gates near 1.3 V} 1140 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=M2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l48 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 700 0 0 {name=MD1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l51 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l52 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l53 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l54 sig_type=std_logic lab=vpump}
T {subtracts the fb side from the pass gate} 1940 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MM1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l55 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l56 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l57 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l58 sig_type=std_logic lab=vpump}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MPG w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l59 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l60 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 970 0 0 {name=l61 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l62 sig_type=std_logic lab=vpump}
T {pass gate diode, one unit} 740 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1000 0 0 {name=MPASS w=2u l=0.45u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l63 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l65 sig_type=std_logic lab=vpump}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l66 sig_type=std_logic lab=vpump}
T {40 units: 1.2 mA at full tail} 1140 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MBL w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l67 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l68 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l70 sig_type=std_logic lab=vss}
T {20 uA bleed sets the pass device's idle} 1540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1000 0 0 {name=MEN w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l71 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l72 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l74 sig_type=std_logic lab=vss}
T {holds vcg at vss while disabled} 1940 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MENP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l75 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l76 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MENN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l79 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l80 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1300 0 0 {name=MRV w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l83 sig_type=std_logic lab=rv}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l84 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l86 sig_type=std_logic lab=vss}
T {reference detector, trips near the thick-oxide threshold} 1140 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MRU w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l87 sig_type=std_logic lab=rv}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {weak pull-up, well under a microampere} 1540 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1300 0 0 {name=MRP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l91 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l92 sig_type=std_logic lab=rv}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MRN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l95 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l96 sig_type=std_logic lab=rv}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l98 sig_type=std_logic lab=vss}
