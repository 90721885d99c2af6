stack characterisation
* Pair 1 of the core with its cascode-node coils, figures per device, in the
* high range. The other pairs idle with their drains at the supply. The gate
* peak of 1.1 V is the largest the preamp drives.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/xnode.sp
.param vgd=0.47 vdr={vdd}
vsup vdd 0 {vdd}
* regulated cascode-gate rail, settled
.include $ROOT/benches/rail_level.sp
vvcg vcg 0 {vcg_bench}
vda da 0 dc {vdr} ac 0
edb db 0 da 0 1
vgt g 0 dc {vgd}
vga ga g dc 0 ac 0.5
vgb gb g dc 0 ac 0.5 180
ixa 0 xa dc 0 ac 0
ixb 0 xb dc 0 ac 0
vidle di 0 {vdd}
xcore ga gb g g g g g g
+ da db di di di di di di
+ xa xb x2a x2b x3a x3b x4a x4b
+ 0 0 0 0
+ vdd 0 vdd 0 vdd 0 vdd 0 vcg vdd 0 core
xx xa xb x2a x2b x3a x3b x4a x4b xnode
.options method=gear reltol=1e-4
.control
set num_threads=1

* idle gate voltage for 3.3 mA per device
dc vgt 0.1 0.8 0.002
let idev = -i(vda)
meas dc vg_idle_v find v(g) when idev=3.3m
let vgi = vg_idle_v
alterparam vgd = $&vgi
reset

* transconductance at idle, 2.45 GHz, antiphase gates
ac lin 1 2.45g 2.45g
let gm_idle_ms = mag(i(vda))/0.5*1000
print gm_idle_ms

* drain capacitance and loss at idle
alter vga ac=0
alter vgb ac=0
alter vda ac=1
ac lin 1 2.45g 2.45g
let yd = -i(vda)
let g_drain_ms = real(yd)*1000
let c_drain_pf = imag(yd)/(2*pi*2.45e9)*1e12
print g_drain_ms c_drain_pf

* cascode-node capacitance at idle; common-mode drive keeps the coil out
alter vda ac=0
alter ixa ac=1
alter ixb ac=1
ac lin 1 2.45g 2.45g
let yx = 1/v(xa)
let c_node_pf = imag(yx)/(2*pi*2.45e9)*1e12
print c_node_pf

* knee at full gate drive
alterparam vgd = 1.1
reset
dc vda 0 1.5 0.01
let ipk = -i(vda)
meas dc ik find ipk at=0.3
meas dc isat find ipk at=1.5
let i90 = 0.9*isat
meas dc knee_v find v(da) when ipk=i90 cross=1
let i_knee_ma = ik*1000
let i_sat_ma = isat*1000
print i_knee_ma i_sat_ma knee_v
.endc
.end
