pair imbalance of the core
* The hd2 command puts the corner's models, seed and cells ahead of this deck.
* Every pair is on, its drains held at vdd and its corners at vss, so each
* drain source reads one device's current. A second core, driven through the
* gate network from antiphase sources at the preamp's outputs, gives the gate
* drive that each side of each pair receives.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/xnode.sp
.include $ROOT/spice/gate_net.sp
.include $ROOT/spice/core.sp
.param vgate=0.45

* supply and control
vvdd vdd 0 {vdd}
* regulated cascode-gate rail, settled
.include $ROOT/benches/rail_level.sp
vvcg vcg 0 {vcg_bench}
von1 on1 0 {vdd}
von2 on2 0 {vdd}
von3 on3 0 {vdd}
von4 on4 0 {vdd}
voff1 on1_b 0 0
voff2 on2_b 0 0
voff3 on3_b 0 0
voff4 on4_b 0 0

* gates, a and b sides in antiphase about one bias
vgate gdc 0 {vgate}
vga ga gdc dc 0 ac 1
vgb gb gdc dc 0 ac 1 180

* drains, one source per device
vd1a d1a 0 {vdd}
vd1b d1b 0 {vdd}
vd2a d2a 0 {vdd}
vd2b d2b 0 {vdd}
vd3a d3a 0 {vdd}
vd3b d3b 0 {vdd}
vd4a d4a 0 {vdd}
vd4b d4b 0 {vdd}

xcore ga gb ga gb ga gb ga gb
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ 0 0 0 0
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd 0 core
xxnode x1a x1b x2a x2b x3a x3b x4a x4b xnode

* gate network into the gates of a second core, drains and corners at ac ground
vprep pre_p 0 dc 0 ac 1
vpren pre_n 0 dc 0 ac 1 180
xgates pre_p pre_n gdc h1a h1b h2a h2b h3a h3b h4a h4b 0 gate_net
xload h1a h1b h2a h2b h3a h3b h4a h4b
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ y1a y1b y2a y2b y3a y3b y4a y4b
+ 0 0 0 0
+ on1 on1_b on2 on2_b on3 on3_b on4 on4_b vcg vdd 0 core
xynode y1a y1b y2a y2b y3a y3b y4a y4b xnode

.control
set num_threads=1

* gate voltage for 3.3 mA idle, mean of the eight devices
dc vgate 0.1 0.8 0.002
let imean = -(i(vd1a)+i(vd1b)+i(vd2a)+i(vd2b)+i(vd3a)+i(vd3b)+i(vd4a)+i(vd4b))/8
meas dc vg_idle find v(ga) when imean=3.3m
let vgi = vg_idle
alterparam vgate = $&vgi
reset

* transconductance at 2.45 GHz
ac lin 1 2.45g 2.45g
let gm1a = mag(i(vd1a))
let gm1b = mag(i(vd1b))
let gm2a = mag(i(vd2a))
let gm2b = mag(i(vd2b))
let gm3a = mag(i(vd3a))
let gm3b = mag(i(vd3b))
let gm4a = mag(i(vd4a))
let gm4b = mag(i(vd4b))
let gm_mean_ms = (gm1a+gm1b+gm2a+gm2b+gm3a+gm3b+gm4a+gm4b)/8*1000
let gm_p1 = 2*(gm1a-gm1b)/(gm1a+gm1b)
let gm_p2 = 2*(gm2a-gm2b)/(gm2a+gm2b)
let gm_p3 = 2*(gm3a-gm3b)/(gm3a+gm3b)
let gm_p4 = 2*(gm4a-gm4b)/(gm4a+gm4b)
print gm_mean_ms gm_p1 gm_p2 gm_p3 gm_p4

* gate drive through the gate network, a side over b side
let gate_p1 = 2*(mag(v(h1a))-mag(v(h1b)))/(mag(v(h1a))+mag(v(h1b)))
let gate_p2 = 2*(mag(v(h2a))-mag(v(h2b)))/(mag(v(h2a))+mag(v(h2b)))
let gate_p3 = 2*(mag(v(h3a))-mag(v(h3b)))/(mag(v(h3a))+mag(v(h3b)))
let gate_p4 = 2*(mag(v(h4a))-mag(v(h4b)))/(mag(v(h4a))+mag(v(h4b)))
let gate_mean_v = (mag(v(h1a))+mag(v(h1b))+mag(v(h2a))+mag(v(h2b))+mag(v(h3a))+mag(v(h3b))+mag(v(h4a))+mag(v(h4b)))/8
print gate_mean_v gate_p1 gate_p2 gate_p3 gate_p4

* drain capacitance, every drain driven in phase so the cross-connected capacitors carry nothing
alter vga ac=0
alter vgb ac=0
alter vprep ac=0
alter vpren ac=0
alter vd1a ac=1
alter vd1b ac=1
alter vd2a ac=1
alter vd2b ac=1
alter vd3a ac=1
alter vd3b ac=1
alter vd4a ac=1
alter vd4b ac=1
ac lin 1 2.45g 2.45g
let w = 2*pi*2.45e9
let cd1a = imag(-i(vd1a))/w
let cd1b = imag(-i(vd1b))/w
let cd2a = imag(-i(vd2a))/w
let cd2b = imag(-i(vd2b))/w
let cd3a = imag(-i(vd3a))/w
let cd3b = imag(-i(vd3b))/w
let cd4a = imag(-i(vd4a))/w
let cd4b = imag(-i(vd4b))/w
let cd_mean_pf = (cd1a+cd1b+cd2a+cd2b+cd3a+cd3b+cd4a+cd4b)/8*1e12
let cd_p1 = 2*(cd1a-cd1b)/(cd1a+cd1b)
let cd_p2 = 2*(cd2a-cd2b)/(cd2a+cd2b)
let cd_p3 = 2*(cd3a-cd3b)/(cd3a+cd3b)
let cd_p4 = 2*(cd4a-cd4b)/(cd4a+cd4b)
print cd_mean_pf cd_p1 cd_p2 cd_p3 cd_p4

* peak current, full gate drive into a drain at the knee
alter vgate dc=1.1
alter vd1a dc=0.3
alter vd1b dc=0.3
alter vd2a dc=0.3
alter vd2b dc=0.3
alter vd3a dc=0.3
alter vd3b dc=0.3
alter vd4a dc=0.3
alter vd4b dc=0.3
op
let ipk_mean_ma = -(i(vd1a)+i(vd1b)+i(vd2a)+i(vd2b)+i(vd3a)+i(vd3b)+i(vd4a)+i(vd4b))/8*1000
let ipk_p1 = 2*(i(vd1a)-i(vd1b))/(i(vd1a)+i(vd1b))
let ipk_p2 = 2*(i(vd2a)-i(vd2b))/(i(vd2a)+i(vd2b))
let ipk_p3 = 2*(i(vd3a)-i(vd3b))/(i(vd3a)+i(vd3b))
let ipk_p4 = 2*(i(vd4a)-i(vd4b))/(i(vd4a)+i(vd4b))
print ipk_mean_ma ipk_p1 ipk_p2 ipk_p3 ipk_p4
.endc
.end
