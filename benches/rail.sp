cascode rail start-up, load steps, ripple and loop margin
* The leaves are wired here as in spice/cg_rail.sp, with a zero source
* between vcg and the regulator's feedback input for the loop-gain run.
.include $ROOT/spice/decap.sp

.param en0=0 ten=100n rng0=0 trng=2u vstart=1 tramp=1u
vhalf half vss {vdd/2}

* supply through bond wires, with the driver's supply decoupling
vvdd vsup 0 pwl(0 {vstart*vdd} {tramp} {vdd})
lbw_vdd vsup bwd 1n
rbw_vdd bwd vdd 0.1
lbw_vss 0 bws 1n
rbw_vss bws vss 0.1
xdecap vdd vss decap

* enable from control logic, at the supply's level
venp enp 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+1n} {vdd})
ben en vss v = v(enp)*v(vdd,vss)/{vdd}
cen en vss 10f

* 20 uA reference through a thin-oxide mirror of a 100 uA bench source
bref pref vss i = 100u*v(enp)/{vdd}
xmrd pref pref vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xmro irefm pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
vmi irefm iref 0

* rail, with its supply pin metered
vmdd vdd vdd_rail 0
xosc enosc clk vdd_rail vss cg_osc
xpump clk vpump vdd_rail vss cg_pump
vinj fb vcg dc 0 ac 1
xreg en iref fb vcg vpump vhi vlo ref_ok vdd_rail vss cg_reg
xok en vcg vhi vlo iref ref_ok rail_ok vdd_rail vss cg_ok
xdec vcg vss cg_decap

* Loop-gain runs only: an operating point cannot hold a running pump, so
* the clock is stopped and the reservoir held at the level the pump reached
* in the first run, through 1 mohm; 1 Tohm leaves it to the pump otherwise.
.param osc_on=1 rhold=1e12 vhold=2.3
bosc enosc vss v = v(en,vss)*{osc_on}
vph vph 0 {vhold}
rph vph vpump {rhold}
cok rail_ok vss 10f

* preamp cascode gates and the bias replica's cascode gate
vpd pdrn vss {vdd}
vps psrc vss 0.3
xpre1 pdrn vcg psrc vss sg13_hv_nmos w=20u l=0.45u ng=2 m=320
xpre2 pdrn vcg psrc vss sg13_hv_nmos w=20u l=0.45u ng=2 m=320
xpre3 pdrn vcg psrc vss sg13_hv_nmos w=20u l=0.45u ng=2 m=4
xrep pdrn vcg psrc vss sg13_hv_nmos w=400u l=0.45u ng=40 m=1

* pair control: pairs 1 and 3 follow rail_ok, pairs 2 and 4 also need range_hi
bokc okr vss v = 0.5*(1+tanh(20*(v(rail_ok,vss)-{vdd}/2)))
rokc okr okc 1k
cokc okc vss 0.5p
vrng rng vss pwl(0 {rng0} {trng} {rng0} {trng+1n} 1)

* range-switch pull-ups, each into its pair's 18 pF decoupler
bg1 g1 vss v = v(vcg,vss)*(1-v(okc,vss))
bg2 g2 vss v = v(vcg,vss)*(1-v(okc,vss)*v(rng,vss))
xpu1 cg1 g1 vcg vcg sg13_hv_pmos w=20u l=0.45u ng=2 m=2
xpu2 cg2 g2 vcg vcg sg13_hv_pmos w=20u l=0.45u ng=2 m=2
xpu3 cg3 g1 vcg vcg sg13_hv_pmos w=20u l=0.45u ng=2 m=2
xpu4 cg4 g2 vcg vcg sg13_hv_pmos w=20u l=0.45u ng=2 m=2
xc1 cg1 vss cap_cmim w=110u l=110u m=1
xc2 cg2 vss cap_cmim w=110u l=110u m=1
xc3 cg3 vss cap_cmim w=110u l=110u m=1
xc4 cg4 vss cap_cmim w=110u l=110u m=1

* Hold the disabled rail's floating nodes for the operating point, which
* fails at slow_cold without it; 1 pA per volt is far under any leakage here.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(xpump.n1) v(xpump.n2) v(xpump.g1) v(fb) v(okc) v(cg1) v(cg2) v(half) v(vcg) v(rail_ok) v(en) v(clk) v(vpump) v(vhi) v(vlo) v(vss) v(vdd) i(vmdd) i(vmi)

.control
set num_threads=1

* low range at enable, high range from 2 us
tran 0.1n 2.6u 0 0.25n
let half = mean(v(half)-v(vss))
let vc = v(vcg)-v(vss)
let ok = v(rail_ok)-v(vss)
meas tran t_en when v(en)=half rise=1

* rail_ok's first rise, left at zero if it never rises (then no rail_ok
* time and no droop at enable are printed, and their rows fail unmeasured)
let t_ok = 0
meas tran t_ok when ok=half rise=1

* settled low range over 50 whole pump periods
meas tran t1 when v(clk)=half rise=1 td=1.45u
meas tran t2 when v(clk)=half rise=51 td=1.45u
let f_pump_mhz = 50/(t2-t1)/1e6
let irail = i(vmdd)+i(vmi)
meas tran irail_avg avg irail from=t1 to=t2
meas tran iref_avg avg i(vmi) from=t1 to=t2
let irail_ma = irail_avg*1e3
let iref_ua = iref_avg*1e6
meas tran vcg_v avg vc from=t1 to=t2
meas tran vcg_pp pp vc from=t1 to=t2
let ripple_mv = vcg_pp*1e3
meas tran vpump_v avg v(vpump) from=t1 to=t2
set vpump_level = "$&vpump_v"
meas tran vhi_v avg v(vhi) from=t1 to=t2
meas tran vlo_v avg v(vlo) from=t1 to=t2

* highest pump node, against the thick-oxide 3.0 V card limit
let vnode = v(xpump.n1)-v(vss)
meas tran pump_n1_max max vnode from=t1 to=t2
let vnode = v(xpump.g1)-v(vss)
meas tran pump_g1_max max vnode from=t1 to=t2
let pump_peak_v = pump_n1_max
if pump_g1_max > pump_n1_max
  let pump_peak_v = pump_g1_max
end

* droop at enable (two pairs) and at the range change (two more)
if t_ok > 0
  let rail_ok_us = (t_ok-t_en)*1e6
  meas tran vmin_en_low min vc from=t_ok to=1.5u
  let droop_enable_low_mv = (vcg_v-vmin_en_low)*1e3
  print rail_ok_us droop_enable_low_mv
else
  echo "rail_ok never rose"
end
meas tran vpre_rng avg vc from=1.95u to=2u
meas tran vmin_rng min vc from=2u to=2.6u
let droop_range_mv = (vpre_rng-vmin_rng)*1e3
let vcg_min_range_v = vmin_rng
meas tran vpk max vc from=t_en to=2.6u
let vcg_peak_enable_v = vpk
meas tran vcg_high_v avg vc from=2.5u to=2.6u

* falling edges of rail_ok after its first rise
let okd = ok gt half
let n = length(okd)
let edges = okd[0,n-2]-okd[1,n-1]
let rail_ok_falls = mean(pos(edges))*length(edges)
print f_pump_mhz irail_ma iref_ua vcg_v ripple_mv vpump_v vhi_v vlo_v pump_peak_v
print droop_range_mv vcg_min_range_v vcg_high_v vcg_peak_enable_v rail_ok_falls

* high range at enable, all four pairs at once
alterparam rng0=1
reset
tran 0.1n 1.5u 0 0.25n
let half = mean(v(half)-v(vss))
let vc = v(vcg)-v(vss)
let ok = v(rail_ok)-v(vss)
meas tran t_en when v(en)=half rise=1
let t_ok = 0
meas tran t_ok when ok=half rise=1
meas tran vset avg vc from=1.4u to=1.5u
if t_ok > 0
  meas tran vmin min vc from=t_ok to=1.5u
  let droop_enable_mv = (vset-vmin)*1e3
  let vcg_min_enable_v = vmin
  print droop_enable_mv vcg_min_enable_v
else
  echo "rail_ok never rose"
end
meas tran vpk max vc from=t_en to=1.5u
let vcg_peak_enable_v = vpk
let okd = ok gt half
let n = length(okd)
let edges = okd[0,n-2]-okd[1,n-1]
let rail_ok_falls = mean(pos(edges))*length(edges)
print vcg_peak_enable_v rail_ok_falls

* supply ramp from 0 with en high
alterparam rng0=0
alterparam en0=1
alterparam vstart=0
reset
tran 0.1n 2u 0 0.25n
let vc = v(vcg)-v(vss)
meas tran vpk max vc from=0 to=2u
let vcg_peak_ramp_v = vpk
print vcg_peak_ramp_v

* regulator loop gain about the settled rail, en high, clock stopped and
* the reservoir held at the pump's settled level
alterparam vstart=1
alterparam en0=1
alterparam osc_on=0
alterparam rhold=1m
alterparam vhold=$vpump_level

* two pairs' decouplers on the rail
alterparam rng0=0
reset
op
print v(vcg) v(vpump) v(rail_ok)
ac dec 20 1k 1g
let lg = -v(vcg)/v(fb)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fu when lgdb=0 fall=1
meas ac phu find lgph when lgdb=0 fall=1
meas ac lg0 find lgdb at=1k
let pm_low_deg = 180 + phu
let ugf_low_mhz = fu/1e6
let loop_gain_low_db = lg0
print pm_low_deg ugf_low_mhz loop_gain_low_db

* four pairs' decouplers on the rail
alterparam rng0=1
reset
op
print v(vcg) v(vpump) v(rail_ok)
ac dec 20 1k 1g
let lg = -v(vcg)/v(fb)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fu when lgdb=0 fall=1
meas ac phu find lgph when lgdb=0 fall=1
meas ac lg0 find lgdb at=1k
let pm_high_deg = 180 + phu
let ugf_high_mhz = fu/1e6
let loop_gain_high_db = lg0
print pm_high_deg ugf_high_mhz loop_gain_high_db
.endc
.end
