whole driver at a small tone
* en and range_hi are held high through their pins. The bias comes up in
* the operating point, and 40 ns of a -30 dBm tone follow.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/rail_start.sp
.include $ROOT/benches/rail_level.sp
.param amp=0.01
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vsrc_p src_p 0 sin(0 {amp} 2.45g)
vsrc_n src_n 0 sin(0 {-amp} 2.45g)
.options method=gear reltol=1e-4
.save v(rfout_p) v(rfout_n) v(src_p) v(src_n) i(vvdd) v(xdut.vcg)
.control
set num_threads=1
tran 2p 40.816n 0 2p

* stop unless the rail started inside its window
let vcg_start_v = v(xdut.vcg)[0]
echo "vcg_start_v = $&vcg_start_v"
if vcg_start_v < vcg_floor | vcg_start_v > vcg_ceiling
  echo "the cascode-gate rail is outside its window"
  quit 1
end

* last ten cycles
let vout = v(rfout_p)-v(rfout_n)
let vsrc = v(src_p)-v(src_n)
meas tran out_rms rms vout from=36.735n to=40.816n
meas tran src_rms rms vsrc from=36.735n to=40.816n
meas tran idd_avg avg i(vvdd) from=36.735n to=40.816n

* transducer gain into 100 ohm from a 100 ohm source
let gain_high_db = 20*log10(2*out_rms/src_rms)
let idd_ma = -idd_avg*1000
print gain_high_db idd_ma
.endc
.end
