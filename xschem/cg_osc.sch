v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump ring oscillator} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=en}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} 240 -120 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MNP1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable gate, long L sets the delay} 340 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MNP2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l5 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 720 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNN1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l9 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l11 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series pair at twice the inverter width} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNN2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l13 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MP1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l17 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {ring stage} 1940 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {ring stage} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MP2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l25 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MN2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l29 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l30 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP3 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l33 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l34 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MN3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l37 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l38 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MP4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l41 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 280 700 0 0 {name=l42 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 320 670 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 700 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MN4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l45 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 680 700 0 0 {name=l46 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 720 730 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l49 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l50 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {tap buffer, light load on the ring} 1140 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l53 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l54 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 sig_type=std_logic lab=vss}
