stack characterisation
* One pp_pair with both halves in parallel, so every figure is per pair and
* halved to one device. The gate peak of 1.1 V is the largest the preamp drives.
.param vgd=0.47 vdr={vdd}
vcg cg 0 {vdd}
vdr d 0 {vdr}
vgt g 0 dc {vgd} ac 1
xp g g d d x x cg 0 0 0 pp_pair
.options method=gear reltol=1e-4
.control
set num_threads=1

* idle gate voltage for 3.5 mA per device
dc vgt 0.3 0.8 0.002
let idev = -i(vdr)/2
meas dc vg_idle_v find v(g) when idev=3.5m
let vgi = vg_idle_v
alterparam vgd = $&vgi
reset

* transconductance and cascode node at idle, 2.45 GHz
ac lin 1 2.45g 2.45g
let gm_idle_ms = mag(i(vdr))/2*1000
print gm_idle_ms
alter vgt ac=0
alter vdr ac=1
ac lin 1 2.45g 2.45g
let yd = -i(vdr)/2
let g_drain_ms = real(yd)*1000
let c_drain_pf = imag(yd)/(2*pi*2.45e9)*1e12
print g_drain_ms c_drain_pf

* knee at full gate drive
alterparam vgd = 1.1
reset
dc vdr 0 1.5 0.01
let ipk = -i(vdr)/2
meas dc ik find ipk at=0.3
meas dc isat find ipk at=1.5
let i90 = 0.9*isat
meas dc knee_v find v(d) when ipk=i90 cross=1
let i_knee_ma = ik*1000
let i_sat_ma = isat*1000
print i_knee_ma i_sat_ma knee_v
.endc
.end
