v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Push-pull pair} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ga}
C {ipin.sym} 0 30 0 0 {name=p2 lab=gb}
C {iopin.sym} 0 60 0 0 {name=p3 lab=da}
C {iopin.sym} 0 90 0 0 {name=p4 lab=db}
C {iopin.sym} 0 120 0 0 {name=p5 lab=xa}
C {iopin.sym} 0 150 0 0 {name=p6 lab=xb}
C {ipin.sym} 0 180 0 0 {name=p7 lab=cg}
C {iopin.sym} 0 210 0 0 {name=p8 lab=sa}
C {iopin.sym} 0 240 0 0 {name=p9 lab=sb}
C {iopin.sym} 0 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=M1 l=0.45u w=50u ng=5 m=240 model=sg13_hv_nmos spiceprefix=X}
T {12 mm in 240 units of 50 um: a knee that moves little between the two ranges' peak currents at ss, -20 C, with 5.7 pF of drain, which a 1.3 nH section still tunes. Small units keep the gate resistance of the model to about 0.9 mS at the drain} 340 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -90 0 1 {name=l1 lab=da}
C {lab_pin.sym} 280 -60 0 0 {name=l2 lab=cg}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=xa}
C {lab_pin.sym} 320 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M2 l=0.13u w=1800u ng=180 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.8 mm: with the gate swing the preamp gives at ss, -20 C, the high range's drains reach 0.30 V at its 1 dB point, where 0.9 mm stopped at 0.37 V. The replica is rescaled with it} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=xa}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=ga}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -60 0 0 {name=M3 l=0.45u w=50u ng=5 m=240 model=sg13_hv_nmos spiceprefix=X}
T {mirror of M1} 740 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -90 0 1 {name=l9 lab=db}
C {lab_pin.sym} 680 -60 0 0 {name=l10 lab=cg}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=xb}
C {lab_pin.sym} 720 -60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M4 l=0.13u w=1800u ng=180 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of M2} 740 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 680 60 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 720 90 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=vss}
C {capa.sym} 1000 -60 0 0 {name=C1 value=60f m=1}
T {wire estimate, drain strap} 1020 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -90 0 0 {name=l17 lab=da}
C {lab_pin.sym} 1000 -30 0 0 {name=l18 lab=vss}
C {capa.sym} 1200 -60 0 0 {name=C2 value=60f m=1}
T {wire estimate, drain strap} 1220 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -90 0 0 {name=l19 lab=db}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 lab=vss}
C {capa.sym} 1000 60 0 0 {name=C3 value=30f m=1}
T {wire estimate, cascode node} 1020 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 30 0 0 {name=l21 lab=xa}
C {lab_pin.sym} 1000 90 0 0 {name=l22 lab=vss}
C {capa.sym} 1200 60 0 0 {name=C4 value=30f m=1}
T {wire estimate, cascode node} 1220 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 30 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1200 90 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -60 0 0 {name=C5 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {neutralisation, 1.50 pF (31.6 um square): cancels 60% of the 2.5 pF that the drawn cascode couples from each drain to its own node. The driver stays unconditionally stable from about 0.8 pF up; the rest is for the node stress} 1420 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -90 0 0 {name=l25 lab=da}
C {lab_pin.sym} 1400 -30 0 0 {name=l26 lab=xb}
C {sg13g2_pr/cap_cmim.sym} 1400 60 0 0 {name=C6 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {mirror of C5} 1420 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 30 0 0 {name=l27 lab=db}
C {lab_pin.sym} 1400 90 0 0 {name=l28 lab=xa}
