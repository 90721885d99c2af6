* sisterpairdriver top level
.include $ROOT/spice/coil.sp
.include $ROOT/build/flow/ctrl.spice
.include $ROOT/spice/gate_net.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/dat.sp
.include $ROOT/spice/xnode.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/decap.sp
.include $ROOT/spice/switch_driver.sp
.include $ROOT/spice/cg_rail.sp

* RF chain: everything but the control decode and the bias loop, so that
* the loop bench can open the loop at the op-amp input around the same chain.
.subckt rf_chain rfin_p rfin_n rfout_p rfout_n ipre vg
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd vss

* preamp, its gate coil and its centre-tapped load
xpre rfin_p rfin_n pre_p pre_n ipre vdd vss vcg gate_p gate_n preamp
xgin gate_p gate_n coil l=7n $ resonates the input devices' gates in the band, so the feedback alone sets the match
xload pre_p pre_n vdd coil_ct l=1.7n $ tunes the 320-unit cascode drains with the gate network
xrload pre_p pre_n vss rsil w=2u l=85u b=0 m=1 $ 300 ohm: flattens the band, and its temperature coefficient offsets the devices' gain

* gate network
xgate pre_p pre_n vg g1a g1b g2a g2b g3a g3b g4a g4b vss gate_net

* core and its passives
xcore g1a g1b g2a g2b g3a g3b g4a g4b
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ c12 c23 c34 c41
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd vss core
xxnode x1a x1b x2a x2b x3a x3b x4a x4b xnode
xring c12 c23 c34 c41 vss ring
xdat d1a d1b d2a d2b d3a d3b d4a d4b vdd rfout_p rfout_n dat
xdecap vdd vss decap
.ends rf_chain

.subckt sisterpairdriver rfin_p rfin_n rfout_p rfout_n en range_hi iref vdd vss

* control
xctrl en range_hi rail_ok on1 lb1 on2 lb2 on3 lb3 on4 lb4 bias_en rail_en vdd vss ctrl

* cascode-gate rail
xrail rail_en irail vcg rail_ok vdd vss cg_rail

* drivers of the range switches' on_b lines
xdrv1 lb1 on1_b vdd vss switch_driver
xdrv2 lb2 on2_b vdd vss switch_driver
xdrv3 lb3 on3_b vdd vss switch_driver
xdrv4 lb4 on4_b vdd vss switch_driver

* bias
* The mirrors run from rail_en, because the rail takes its reference from them. The op-amp
* holds the gates at vss until bias_en.
xbias iref rail_en vrep ipre vdd vss vg vref ib vcg irail bias_replica
xamp vrep vref vg bias_en ib vdd vss opamp

* RF chain
xrf rfin_p rfin_n rfout_p rfout_n ipre vg
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd vss rf_chain
.ends sisterpairdriver
