model input network
* The whole driver in the rig at small signal, high range then low range.
* The source is 1 V differential (0.5 V per side). The model reads the
* voltage of every gate and pin, device 1a's terminals with the supply and
* ground pins at dc, the supply current and the current that the core draws
* through the primaries. The core's current lifts the source corners by
* several millivolts, and at 3.3 mA per device a few millivolts of gate bias
* move gm by several per cent, so the model follows the corners' rise with
* drive through the resistances that these readings give.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/rail_hold.sp
.include $ROOT/benches/rail_level.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vsrc_p src_p 0 dc 0 ac 0.5 0
vsrc_n src_n 0 dc 0 ac 0.5 180
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
let round = 0
while round < 2
  if round = 0
    set range = high
  else
    set range = low
  end

  * dc path of device 1a, supply current and core current
  op
  let vcg_start_v = v(xdut.vcg)
  echo "vcg_start_$range = $&vcg_start_v"
  if vcg_start_v < vcg_floor | vcg_start_v > vcg_ceiling
    echo "the cascode-gate rail is outside its window"
    quit 1
  end
  let vgate = v(xdut.xrf.g1a)
  let vsource = v(xdut.xrf.c41)
  let vdrain = v(xdut.xrf.d1a)
  let vground = v(vss_chip)
  let vrail = v(vdd_chip)
  let vsupply = v(vsup)
  let isupply = -i(vvdd)
  let icore = -l.xdut.xrf.xdat.lp1a#branch + l.xdut.xrf.xdat.lp1b#branch - l.xdut.xrf.xdat.lp2a#branch + l.xdut.xrf.xdat.lp2b#branch - l.xdut.xrf.xdat.lp3a#branch + l.xdut.xrf.xdat.lp3b#branch - l.xdut.xrf.xdat.lp4a#branch + l.xdut.xrf.xdat.lp4b#branch
  echo "vgate_$range = $&vgate"
  echo "vsource_$range = $&vsource"
  echo "vdrain_$range = $&vdrain"
  echo "vground_$range = $&vground"
  echo "vrail_$range = $&vrail"
  echo "vsupply_$range = $&vsupply"
  echo "isupply_$range = $&isupply"
  echo "icore_$range = $&icore"

  * gate voltages per unit differential source
  ac lin 11 2.4g 2.5g
  let r1a = real(v(xdut.xrf.g1a))
  let i1a = imag(v(xdut.xrf.g1a))
  let r1b = real(v(xdut.xrf.g1b))
  let i1b = imag(v(xdut.xrf.g1b))
  let r2a = real(v(xdut.xrf.g2a))
  let i2a = imag(v(xdut.xrf.g2a))
  let r2b = real(v(xdut.xrf.g2b))
  let i2b = imag(v(xdut.xrf.g2b))
  let r3a = real(v(xdut.xrf.g3a))
  let i3a = imag(v(xdut.xrf.g3a))
  let r3b = real(v(xdut.xrf.g3b))
  let i3b = imag(v(xdut.xrf.g3b))
  let r4a = real(v(xdut.xrf.g4a))
  let i4a = imag(v(xdut.xrf.g4a))
  let r4b = real(v(xdut.xrf.g4b))
  let i4b = imag(v(xdut.xrf.g4b))
  let rinp = real(v(rfin_p))
  let iinp = imag(v(rfin_p))
  let rinn = real(v(rfin_n))
  let iinn = imag(v(rfin_n))
  let routp = real(v(rfout_p))
  let ioutp = imag(v(rfout_p))
  let routn = real(v(rfout_n))
  let ioutn = imag(v(rfout_n))
  wrdata model_gates_{$range}.txt r1a i1a r1b i1b r2a i2a r2b i2b r3a i3a r3b i3b r4a i4a r4b i4b rinp iinp rinn iinn routp ioutp routn ioutn

  alter vrange dc=0
  let round = round + 1
end
.endc
.end
