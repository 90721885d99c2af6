bias loop phase margin
* The loop is opened between the replica drain and the op-amp input, so
* the bench wires the driver's own blocks around the break: bias, op-amp,
* preamp, gate network, core and its passives, with the rig's bond wires.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp

* supply, reference, control pins
vvdd vsup 0 {vdd}
lbw_vdd vsup bwd 1n
rbw_vdd bwd vdd 0.1
lbw_vss 0 bws 1n
rbw_vss bws vss 0.1
iiref vsup iref 100u
ven en 0 {vdd}
vrange range_hi 0 {vdd}
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

* driver blocks
xctrl en range_hi on1 on1_b on2 on2_b on3 on3_b on4 on4_b bias_en vdd vss ctrl
xbias iref bias_en vrep ipre vdd vss vg vref ib bias_replica
xamp inp vref vg bias_en ib vdd vss opamp
xpre rfin_p rfin_n pre_p pre_n ipre vdd vss preamp
xload pre_p pre_n vdd coil_ct l=13n
xgate pre_p pre_n vg g1a g1b g2a g2b g3a g3b g4a g4b vss gate_net
xcore g1a g1b g2a g2b g3a g3b g4a g4b
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ c12 c23 c34 c41
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vdd vss core
xxnode x1a x1b x2a x2b x3a x3b x4a x4b xnode
xring c12 c23 c34 c41 vss ring
xdat d1a d1b d2a d2b d3a d3b d4a d4b vdd rfout_p rfout_n dat
xdecap vdd vss decap

* loop break at the op-amp input
lbrk vrep inp 1e6
cbrk inp brk 1
vbrk brk 0 dc 0 ac 1

.control
set num_threads=1
let round = 0
while round < 2

  * loop gain
  ac dec 50 100 1g
  let lg = -v(vrep)/v(inp)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac fu when lgdb=0 fall=1
  meas ac phu find lgph when lgdb=0 fall=1
  let pm = 180 + phu
  let ugf = fu/1e6

  * high range, then low range
  if round = 0
    echo "pm_high_deg = $&pm"
    echo "ugf_high_mhz = $&ugf"
    alter vrange dc=0
  else
    echo "pm_low_deg = $&pm"
    echo "ugf_low_mhz = $&ugf"
  end
  let round = round + 1
end
.endc
.end
