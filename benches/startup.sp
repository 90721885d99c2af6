enable start-up and quiescent current
* en rises at 100 ns with range_hi high, range_hi falls at 2.2 us. A second
* run repeats the high range with no reference current. The rail starts
* from rest here: pump, regulator, rail_ok, then the bias loop, then the
* pairs. Supply current is read averaged over whole pump periods, so the
* pump's pulses do not set the settling time.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
vrange range_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
vsrc_p src_p 0 0
vsrc_n src_n 0 0
* The pump's edges set the time step here, so this bench alone runs at
* ngspice's default relative tolerance of 0.1%, twenty times finer than
* its 2% settling band.
.options method=gear reltol=1e-3
.save i(vvdd) v(en) v(xdut.vcg) v(xdut.rail_ok) v(xdut.xrail.clk) l.xdut.xrf.xdat.lp1a#branch l.xdut.xrf.xdat.lp2a#branch
+ @n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
.control
set num_threads=1
tran 1n 2.8u 0 2n

* pump period from twenty clock periods before each reading
let half = vecmax(v(en))/2
meas tran tk1 when v(xdut.xrail.clk)=half rise=1 td=2.0u
meas tran tk2 when v(xdut.xrail.clk)=half rise=21 td=2.0u
let tpump = (tk2-tk1)/20
let f_pump_mhz = 1e-6/tpump

* final currents over fifteen whole pump periods, high and low range
let idd = -i(vvdd)
let tw = 15*tpump
let th0 = 2.2u-tw
let tl0 = 2.8u-tw
meas tran iq_high avg idd from=th0 to=2.2u
meas tran iq_low avg idd from=tl0 to=2.8u
let iq_high_ma = iq_high*1000
let iq_low_ma = iq_low*1000

* rail
meas tran t_en when v(en)=half rise=1
meas tran t_ok when v(xdut.rail_ok)=half rise=1
let rail_ok_us = (t_ok-t_en)*1e6
meas tran vcg_high_v avg v(xdut.vcg) from=th0 to=2.2u
meas tran vcg_low_v avg v(xdut.vcg) from=tl0 to=2.8u

* enable surge
meas tran ipeak max idd from=100n to=2.2u
let ipeak_enable_ma = ipeak*1000

* core idle per device, pair 1 in both ranges and pair 2 off in the low range
let idev1 = -l.xdut.xrf.xdat.lp1a#branch
let idev2 = -l.xdut.xrf.xdat.lp2a#branch
meas tran idev_high avg idev1 from=th0 to=2.2u
meas tran idev_low avg idev1 from=tl0 to=2.8u
meas tran idev_off avg idev2 from=tl0 to=2.8u
let idev_high_ma = idev_high*1000
let idev_low_ma = idev_low*1000
let idev_off_ma = idev_off*1000

* replica current and the core's error against it, at the 30:1 size ratio
let ratio = 30
let irep = @n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
meas tran irep_avg avg irep from=th0 to=2.2u
let irep_ua = irep_avg*1e6
let idev_vs_replica_pct = 100*(idev_high/(irep_avg*ratio)-1)

* settling: last exit from the 2% band around the final high-range current
* of the current averaged over four whole pump periods, on a 1 ns grid; the
* average is placed at the middle of its window
let q = integ(idd)
let n_avg = floor(4*tpump/1n+0.5)
let t_avg = n_avg*1n
let iq_band = iq_high
set tranplot = $curplot
linearize q
let nq = length(q)
let na = {$tranplot}.n_avg
let q_late = q[na, nq-1]
let q_early = q[0, nq-1-na]
let t_mid = time[na, nq-1] - {$tranplot}.t_avg/2
let i_run = (q_late-q_early)/{$tranplot}.t_avg
let off_band = (abs(i_run-{$tranplot}.iq_band) gt 0.02*{$tranplot}.iq_band) * (t_mid lt 2.15u)
let t_settle = vecmax(off_band*t_mid)
set linplot = $curplot
setplot $tranplot
let settle_us = ({$linplot}.t_settle-100n)*1e6
print iq_high_ma iq_low_ma settle_us rail_ok_us vcg_high_v vcg_low_v f_pump_mhz ipeak_enable_ma idev_high_ma idev_low_ma idev_off_ma irep_ua idev_vs_replica_pct

* no reference current
alter iiref dc=0
tran 1n 0.6u 0 2n
let idd0 = -i(vvdd)
meas tran iq_noref avg idd0 from=0.5u to=0.6u
let iq_noref_ma = iq_noref*1000
print iq_noref_ma
.endc
.end
