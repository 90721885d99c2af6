v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica class-AB gate bias} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=iref}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=en}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=vrep}
C {devices/opin.sym} 360 -120 0 0 {name=p3 lab=ipre}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 600 -120 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} 720 -120 0 0 {name=p6 lab=vg}
C {devices/opin.sym} 840 -120 0 0 {name=p7 lab=vref}
C {devices/opin.sym} 960 -120 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} 1080 -120 0 0 {name=p9 lab=vcg}
C {devices/opin.sym} 1200 -120 0 0 {name=p10 lab=irail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MI0A w=10u l=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {iref diode bottom: 10u/4u strong inversion for matching} 340 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MI0B w=100u l=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {iref diode top: 10x W/L, holds the bottom Vds} 740 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MI1A w=10u l=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l9 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {as MI0A: 100 uA through RREF} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MI1B w=100u l=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l13 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l15 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {self-cascode top: copy within 0.5% at Vds 0.9 V} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MI2A w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l17 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {one fifth of MI0A: 20 uA to MP0} 1940 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MI2B w=20u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {one fifth of MI0B} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MP0 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l25 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS diode 20 uA, L=2u for matching} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MP1 w=100u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l29 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l30 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {5 x MP0: ipre 100 uA} 1140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP2 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l33 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1 x MP0: op-amp bias 20 uA} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 550 0 0 {name=MP3 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l46 sig_type=std_logic lab=irail}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {1 x MP0: rail reference 20 uA, on with en ahead of the loop} 1540 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MR1 w=60u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l37 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l38 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {core CS / 30: 6 fingers of 10u, 117 uA for 3.3 mA per core device} 1940 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=MR2 w=400u l=0.45u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l41 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 280 700 0 0 {name=l42 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 320 730 0 0 {name=l43 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 320 700 0 0 {name=l44 sig_type=std_logic lab=vss}
T {core cascode / 30: 40 fingers of 10u, gate on the core's rail so the replica sees the core's cascode node} 340 745 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 700 700 0 0 {name=RREF w=1u l=287u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 730 0 0 {name=l46 sig_type=std_logic lab=vref}
T {2 kohm: vref 0.2 V below vdd} 740 745 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1100 700 0 0 {name=RREP w=1.17u l=287u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l48 sig_type=std_logic lab=vrep}
T {1.17 x RREF wide: 117 uA at the same 0.2 V, which fits the op-amp input at 1.08 V} 1140 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=ME0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l49 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l52 sig_type=std_logic lab=vss}
T {off: sinks iref, mirrors off} 1540 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=ME1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {off: PMOS mirror off, ipre zero} 1940 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MNP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l57 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 970 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {enable inverter, minimum} 340 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MNN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l61 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l62 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l64 sig_type=std_logic lab=vss}
T {enable inverter, minimum} 740 1045 0 0 0.15 0.15 {}
