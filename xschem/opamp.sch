v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=inn}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 360 -120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 480 -120 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} 600 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 720 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MB w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ib diode 20 uA, unit 4u/2u} 340 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MT w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {tail 20 uA, one unit} 740 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M1 w=2u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l9 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2u/6u: Vgs near 0.65 V fits input at vdd - 0.2 V, low gm} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M2 w=2u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as M1} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=M3 w=5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l17 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {load 10 uA, L as M6} 1940 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M4 w=5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {as M3} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M6 w=80u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {16 x M3 at its density: 160 uA, no systematic offset} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M7 w=32u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8 units: 160 uA} 1140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1500 400 0 0 {name=RZ w=1u l=287u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l34 sig_type=std_logic lab=nz}
T {2 kohm: left-half-plane zero near 40 MHz} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 400 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l35 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l36 sig_type=std_logic lab=out}
T {2.4 pF: crossover near 7.5 MHz with replica gain 3.5} 1940 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=ME0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l37 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 700 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 730 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l40 sig_type=std_logic lab=vss}
T {off: bias diode to vss} 340 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=ME1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 730 0 0 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 680 700 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 670 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 700 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {off: second stage off} 740 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=ME2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l48 sig_type=std_logic lab=vss}
T {off: output held at vss} 1140 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MNP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {enable inverter, minimum} 1540 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=MNN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l56 sig_type=std_logic lab=vss}
T {enable inverter, minimum} 1940 745 0 0 0.15 0.15 {}
