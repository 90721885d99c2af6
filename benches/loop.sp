bias loop phase margin
* The loop is opened between the replica drain and the op-amp input, so the
* bench wires the decode, the bias and the op-amp around the driver's own
* RF chain, with bond wires on both rails.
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
xctrl en range_hi rail_ok on1 on1_b on2 on2_b on3 on3_b on4 on4_b bias_en rail_en vdd vss ctrl
xrail rail_en irail vcg rail_ok vdd vss cg_rail
xbias iref rail_en vrep ipre vdd vss vg vref ib vcg irail bias_replica
xamp inp vref vg bias_en ib vdd vss opamp
xrf rfin_p rfin_n rfout_p rfout_n ipre vg
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd vss rf_chain

* loop break at the op-amp input
lbrk vrep inp 1e6
cbrk inp brk 1
vbrk brk 0 dc 0 ac 1

* pump reservoir held, as in benches/rail_hold.sp
vpump_hold xrail.vpump vss {1.9*vdd}
.include $ROOT/benches/rail_level.sp

.control
set num_threads=1

* stop unless the rail settled inside its window
op
let vcg_start_v = v(vcg)
echo "vcg_start_v = $&vcg_start_v"
if vcg_start_v < vcg_floor | vcg_start_v > vcg_ceiling
  echo "the cascode-gate rail is outside its window"
  quit 1
end

* the loop's counter in the constant plot, which every later plot sees
setplot const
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
