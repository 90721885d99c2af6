v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail-ok comparator with hysteresis} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=en}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=vcg}
C {devices/ipin.sym} 240 -120 0 0 {name=p2 lab=vhi}
C {devices/ipin.sym} 360 -120 0 0 {name=p3 lab=vlo}
C {devices/ipin.sym} 480 -120 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} 600 -120 0 0 {name=p5 lab=ref_ok}
C {devices/opin.sym} 720 -120 0 0 {name=p6 lab=rail_ok}
C {devices/iopin.sym} 840 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 960 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MA1 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {set side, thick-oxide pair keeps its tail low} 340 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MA2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MAT w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l9 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {5 uA} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MA3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l13 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MA4 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l17 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MAW w=0.3u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {weak pull-down: no set before the reference is up} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MA5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l25 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {second stage} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MA6 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l29 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MA7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l33 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l34 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {set = nor(as, refn): no set before the reference is up} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=MA9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l37 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l38 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l39 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MA8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l41 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 280 700 0 0 {name=l42 sig_type=std_logic lab=as}
C {devices/lab_pin.sym} 320 730 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MA10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l45 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 680 700 0 0 {name=l46 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 720 730 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MFP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l49 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l50 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MFN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l53 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l54 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 700 0 0 {name=MB1 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l57 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l58 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l59 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l60 sig_type=std_logic lab=vss}
T {clear side} 1940 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MB2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l61 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l62 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l63 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MBT w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l65 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MB3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l69 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l70 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MB4 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l73 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l74 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=MBW w=0.3u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l77 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MB5 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l81 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l82 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MB6 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l85 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MB7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l89 sig_type=std_logic lab=bsn}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l90 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MB8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l93 sig_type=std_logic lab=bsn}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l94 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1300 0 0 {name=MB9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l97 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l98 sig_type=std_logic lab=bsn}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MB10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l101 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l102 sig_type=std_logic lab=bsn}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l105 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l106 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l109 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MQP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l113 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l114 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {latch, q = nor(clr, enb, qb)} 1540 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=MQP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l117 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l118 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l119 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1920 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MQP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l121 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l122 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l123 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=MQN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l125 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l126 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1900 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1900 0 0 {name=MQN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1870 0 0 {name=l129 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 1900 0 0 {name=l130 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1120 1930 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1900 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MQN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l133 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l134 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1900 0 0 {name=MRP1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1930 0 0 {name=l137 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1880 1900 0 0 {name=l138 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1920 1870 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 1900 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {qb = nor(set, q)} 1940 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MRP2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l141 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l142 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l143 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MRN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 0 {name=l145 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l146 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 720 2230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2200 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=MRN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l149 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l150 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 2200 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MOP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l153 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l154 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {output buffer} 1540 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2200 0 0 {name=MON1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2170 0 0 {name=l157 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l158 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 2230 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 2200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2500 0 0 {name=MOP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l161 sig_type=std_logic lab=rail_ok}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l162 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {drives one standard-cell input} 340 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2500 0 0 {name=MON2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2470 0 0 {name=l165 sig_type=std_logic lab=rail_ok}
C {devices/lab_pin.sym} 680 2500 0 0 {name=l166 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2500 0 0 {name=l168 sig_type=std_logic lab=vss}
