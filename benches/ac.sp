small-signal gain and input match
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vsrc_p src_p 0 dc 0 ac 1 0
vsrc_n src_n 0 dc 0 ac 1 180
.options method=gear reltol=1e-4
.control
set num_threads=1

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

* drain-load angle of pair 1, referred to its gate drive
let zang = ph(-(v(xdut.xrf.d1a)-v(xdut.xrf.d1b))/(v(xdut.xrf.g1a)-v(xdut.xrf.g1b)))*180/pi
meas ac load_angle_high_deg find zang at=2.45g

* low range
alter vrange dc=0
ac lin 11 2.4g 2.5g
let vin = v(rfin_p)-v(rfin_n)
let iin = (v(src_p)-v(rfin_p))/50
let zin = vin/iin
let s11 = (zin-100)/(zin+100)
let s11db = db(s11)
let gdbl = db((v(rfout_p)-v(rfout_n))/(v(src_p)-v(src_n))*2)
meas ac s11_low_db max s11db
meas ac gain_low_db find gdbl at=2.45g
let zangl = ph(-(v(xdut.xrf.d1a)-v(xdut.xrf.d1b))/(v(xdut.xrf.g1a)-v(xdut.xrf.g1b)))*180/pi
meas ac load_angle_low_deg find zangl at=2.45g
.endc
.end
