enable start-up and quiescent current
* en rises at 100 ns with range_hi high, range_hi falls at 3 us. A second
* run repeats the high range with no reference current.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
vrange range_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vsrc_p src_p 0 0
vsrc_n src_n 0 0
.options method=gear reltol=1e-4
.save i(vvdd) v(en) l.xdut.xrf.xdat.lp1a#branch l.xdut.xrf.xdat.lp2a#branch
+ @n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
.control
set num_threads=1
tran 1n 4.5u 0 2n

* final currents, high and low range
let idd = -i(vvdd)
meas tran iq_high avg idd from=2.9u to=3u
meas tran iq_low avg idd from=4.4u to=4.5u
let iq_high_ma = iq_high*1000
let iq_low_ma = iq_low*1000

* settling: last exit from the 2% band around the final high-range current
let outside = abs(idd-iq_high) - 0.02*iq_high
meas tran t_settle when outside=0 cross=last from=100n to=3u
let settle_us = (t_settle-100n)*1e6

* enable surge
meas tran ipeak max idd from=100n to=3u
let ipeak_enable_ma = ipeak*1000

* core idle per device, pair 1 in both ranges and pair 2 off in the low range
let idev1 = -l.xdut.xrf.xdat.lp1a#branch
let idev2 = -l.xdut.xrf.xdat.lp2a#branch
meas tran idev_high avg idev1 from=2.9u to=3u
meas tran idev_low avg idev1 from=4.4u to=4.5u
meas tran idev_off avg idev2 from=4.4u to=4.5u
let idev_high_ma = idev_high*1000
let idev_low_ma = idev_low*1000
let idev_off_ma = idev_off*1000

* replica current and the core's error against it, at the 30:1 size ratio
let ratio = 30
let irep = @n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
meas tran irep_avg avg irep from=2.9u to=3u
let irep_ua = irep_avg*1e6
let idev_vs_replica_pct = 100*(idev_high/(irep_avg*ratio)-1)
print iq_high_ma iq_low_ma settle_us ipeak_enable_ma idev_high_ma idev_low_ma idev_off_ma irep_ua idev_vs_replica_pct

* no reference current
alter iiref dc=0
tran 1n 3u 0 2n
let idd0 = -i(vvdd)
meas tran iq_noref avg idd0 from=2.9u to=3u
let iq_noref_ma = iq_noref*1000
print iq_noref_ma
.endc
.end
