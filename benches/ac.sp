small-signal gain and input match
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/rail_hold.sp
.include $ROOT/benches/rail_level.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vsrc_p src_p 0 dc 0 ac 1 0
vsrc_n src_n 0 dc 0 ac 1 180

* Drain-load test: a second core with its own passives, driven by currents
* at the drains and biased at the driver's gate voltage, so that the load
* angle is referred to the drain current and not to the gate drive.
vtvdd tvdd 0 {vdd}
* regulated cascode-gate rail of the test core
vtvcg tvcg 0 {vcg_bench}
vtvg tvg 0 0.5
vton ton 0 {vdd}
vtonb tonb 0 0
vton2 ton2 0 {vdd}
eton2b ton2b 0 tvdd ton2 1
xtcore tvg tvg tvg tvg tvg tvg tvg tvg
+ td1a td1b td2a td2b td3a td3b td4a td4b
+ tx1a tx1b tx2a tx2b tx3a tx3b tx4a tx4b
+ tc12 tc23 tc34 tc41
+ ton tonb ton2 ton2b ton tonb ton2 ton2b tvcg tvdd 0 core
xtxnode tx1a tx1b tx2a tx2b tx3a tx3b tx4a tx4b xnode
xtring tc12 tc23 tc34 tc41 0 ring
xtdat td1a td1b td2a td2b td3a td3b td4a td4b tvdd tout_p tout_n dat
rtlp tout_p 0 50
rtln tout_n 0 50
it1a 0 td1a dc 0 ac 1 0
it1b 0 td1b dc 0 ac 1 180
it2a 0 td2a dc 0 ac 1 0
it2b 0 td2b dc 0 ac 1 180
it3a 0 td3a dc 0 ac 1 0
it3b 0 td3b dc 0 ac 1 180
it4a 0 td4a dc 0 ac 1 0
it4b 0 td4b dc 0 ac 1 180
.options method=gear reltol=1e-4
.control
set num_threads=1

* stop unless the rail settled inside its window
op
let vcg_start_v = v(xdut.vcg)
echo "vcg_start_v = $&vcg_start_v"
if vcg_start_v < vcg_floor | vcg_start_v > vcg_ceiling
  echo "the cascode-gate rail is outside its window"
  quit 1
end

* bias the test core at the driver's gate voltage
let vgq = v(xdut.vg)
alter vtvg dc = vgq

* high range
ac lin 11 2.4g 2.5g
let vin = v(rfin_p)-v(rfin_n)
let iin = (v(src_p)-v(rfin_p))/50
let zin = vin/iin
let s11 = (zin-100)/(zin+100)
let s11db = db(s11)
let gdb = db((v(rfout_p)-v(rfout_n))/(v(src_p)-v(src_n))*2)
meas ac gain_min_db min gdb
meas ac gain_max_db max gdb
meas ac s11_high_db max s11db
set high_plot = $curplot

* drain load of pair 1 per drain, and the efficiency from the injected
* drain currents to the load (idle drain loss and switches included)
let zd = (v(td1a)-v(td1b))/2
let zang = ph(zd)*180/pi
let rpar = 1/real(1/zd)
let pin = 0.5*(real(v(td1a))-real(v(td1b))+real(v(td2a))-real(v(td2b))+real(v(td3a))-real(v(td3b))+real(v(td4a))-real(v(td4b)))
let eta = 0.5*mag(v(tout_p)-v(tout_n))^2/100/pin
meas ac load_angle_high_deg find zang at=2.45g
meas ac load_rpar_high_ohm find rpar at=2.45g
meas ac eta_out_high find eta at=2.45g

* low range
alter vrange dc=0
alter vton2 dc=0
alter it2a ac=0
alter it2b ac=0
alter it4a ac=0
alter it4b ac=0
ac lin 11 2.4g 2.5g
let vin = v(rfin_p)-v(rfin_n)
let iin = (v(src_p)-v(rfin_p))/50
let zin = vin/iin
let s11 = (zin-100)/(zin+100)
let s11db = db(s11)
let gdbl = db((v(rfout_p)-v(rfout_n))/(v(src_p)-v(src_n))*2)
meas ac s11_low_db max s11db
meas ac gain_low_db find gdbl at=2.45g
let zdl = (v(td1a)-v(td1b))/2
let zangl = ph(zdl)*180/pi
let rparl = 1/real(1/zdl)
let pinl = 0.5*(real(v(td1a))-real(v(td1b))+real(v(td3a))-real(v(td3b)))
let etal = 0.5*mag(v(tout_p)-v(tout_n))^2/100/pinl
meas ac load_angle_low_deg find zangl at=2.45g
meas ac load_rpar_low_ohm find rparl at=2.45g
meas ac eta_out_low find etal at=2.45g

* band table of both ranges
let high_gain_db = {$high_plot}.gdb
let high_s11_db = {$high_plot}.s11db
let low_gain_db = gdbl
let low_s11_db = s11db
set wr_singlescale
set wr_vecnames
wrdata ac_band.txt high_gain_db high_s11_db low_gain_db low_s11_db
.endc
.end
