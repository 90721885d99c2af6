model stack sweep
* The four pairs of the core with their cascode-node coils in the high range,
* sources at ground and drains at ac ground. The gates carry the driver's own
* phase pattern (a in phase, b in antiphase), so the drain current per gate
* volt includes what neighbouring pairs couple in. The model command sets vgd
* to the gate-source voltage that the replica bias gives the driver at the
* same corner. Device 1a's drain current is then tabled over its gate and
* drain voltage, every device moving with it; the gate range reaches past
* the largest swing that the preamp drives about the bias.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/xnode.sp
.param vgd=0.45 vdrain={vdd}
vsup vdd 0 {vdd}
* regulated cascode-gate rail, settled
.include $ROOT/benches/rail_level.sp
vvcg vcg 0 {vcg_bench}
vdrn dn 0 dc {vdrain} ac 0
vd1a dn d1a 0
vd1b dn d1b 0
vd2a dn d2a 0
vd2b dn d2b 0
vd3a dn d3a 0
vd3b dn d3b 0
vd4a dn d4a 0
vd4b dn d4b 0
vgt g 0 dc {vgd}
vg1a g1a g dc 0 ac 0.5
vg1b g1b g dc 0 ac 0.5 180
vg2a g2a g dc 0 ac 0.5
vg2b g2b g dc 0 ac 0.5 180
vg3a g3a g dc 0 ac 0.5
vg3b g3b g dc 0 ac 0.5 180
vg4a g4a g dc 0 ac 0.5
vg4b g4b g dc 0 ac 0.5 180
xcore g1a g1b g2a g2b g3a g3b g4a g4b
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ 0 0 0 0
+ vdd 0 vdd 0 vdd 0 vdd 0 vcg vdd 0 core
xx x1a x1b x2a x2b x3a x3b x4a x4b xnode
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale

* transconductance and gate admittance at the bias
ac lin 11 2.4g 2.5g
let ida = i(vd1a)
let ig = -i(vg1a)
let gm_re = real(ida)/0.5
let gm_im = imag(ida)/0.5
let yg_re = real(ig)/0.5
let yg_im = imag(ig)/0.5
wrdata model_stack_ac.txt gm_re gm_im yg_re yg_im

* drain current of device 1a over gate and drain voltage
dc vdrn 0 2.8 0.05 vgt -2.4 2.6 0.025
let idev = i(vd1a)
let vgate = v(g)
wrdata model_stack_iv.txt vgate idev
.endc
.end
