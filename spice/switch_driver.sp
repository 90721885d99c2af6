* Range-switch line driver
* The logic's standard cells are rated for 4.8 pF at most, and each on_b line
* carries 7.2 pF of range-switch gate (8.8 pF on on2_b). Two inverters, sized
* by about 8, let a kit cell drive 15 fF and give the line the current.
.subckt switch_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1 $ first stage, twice the nmos width for equal edges
xn1 mid in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 $ drives the second stage's 60 um of gate
xp2 out mid vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=1 $ 8.8 pF in 1.5 ns, 10 to 90 % at tt; the size of the switch's own cascode-gate inverter
xn2 out mid vss vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
.ends switch_driver
