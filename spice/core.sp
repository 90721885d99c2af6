* Driver core
.subckt core g1a g1b g2a g2b g3a g3b g4a g4b
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ c12 c23 c34 c41
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd vss

* pairs in circular order
* The phase alternates around the ring (1a+, 1b-, 2a+, ...), so adjacent
* devices of adjacent pairs share a corner as their source.
xp1 g1a g1b d1a d1b x1a x1b cg1 c41 c12 vss pp_pair
xp2 g2a g2b d2a d2b x2a x2b cg2 c12 c23 vss pp_pair
xp3 g3a g3b d3a d3b x3a x3b cg3 c23 c34 vss pp_pair
xp4 g4a g4b d4a d4b x4a x4b cg4 c34 c41 vss pp_pair

* cross-connected drain capacitors
xcx12 d1b d2a cap_cmim w=10e-6 l=10e-6 m=1 $ 0.15 pF, a fine trim beside 5.7 pF of cascode drain
xcx23 d2b d3a cap_cmim w=10e-6 l=10e-6 m=1
xcx34 d3b d4a cap_cmim w=10e-6 l=10e-6 m=1
xcx41 d4b d1a cap_cmim w=10e-6 l=10e-6 m=1

* range switches
* Pairs 1 and 3 carry switches too, driven by en alone, so that every pair
* sees the same load. Every drain trim follows on2_b, so it closes in the low range only and all
* four pairs carry the same capacitance in the high range.
xs1 on1 on1_b cg1 d1a d1b vcg vdd vss on2_b on2 range_switch
xs2 on2 on2_b cg2 d2a d2b vcg vdd vss on2_b on2 range_switch
xs3 on3 on3_b cg3 d3a d3b vcg vdd vss on2_b on2 range_switch
xs4 on4 on4_b cg4 d4a d4b vcg vdd vss on2_b on2 range_switch
.ends core
