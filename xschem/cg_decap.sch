v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode rail decoupling} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p0 lab=vcg}
C {devices/iopin.sym} 120 -120 0 0 {name=p1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CD model=cap_cmim w=110u l=110u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l1 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 300 130 0 0 {name=l2 sig_type=std_logic lab=vss}
T {144 pF: holds the enable step's droop with the pump reservoir} 340 145 0 0 0.15 0.15 {}
