pump spur at the output, high range near its 1 dB point
* The whole driver in the bench rig, with the rail's pump running from its
* settled reservoir (benches/rail_start.sp). A 2.45 GHz tone of fixed
* available power is ramped in over 5 ns and held; the post step
* (python -m sisterpairdriver.spur) reads the last 40 ns, six pump periods,
* and prints the larger sideband at the pump frequency's offset from the
* carrier. The pump's current pulses reach the output through the rig's
* shared 1 nH supply and ground bond wires.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/rail_start.sp
.include $ROOT/benches/rail_level.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}

* +2 dBm available, the high range's input 1 dB point to within 2 dB at
* the three corners (pstep); peak volts per side from the 100 ohm source
.param pav_dbm=2
.param amp={1.41421*pow(10, (pav_dbm-10)/20)}
venv env 0 pwl(0 0 5n {amp})
bsrc_p src_p 0 v = v(env)*sin(2*pi*2.45e9*time)
bsrc_n src_n 0 v = -v(env)*sin(2*pi*2.45e9*time)

.options method=gear reltol=1e-4
.save v(rfout_p) v(rfout_n) v(xdut.vcg) v(xdut.xrail.clk)

.control
set num_threads=1
tran 5p 55n 0 5p

* stop unless the rail started inside its window
let vcg_start_v = v(xdut.vcg)[0]
echo "vcg_start_v = $&vcg_start_v"
if vcg_start_v < vcg_floor | vcg_start_v > vcg_ceiling
  echo "the cascode-gate rail is outside its window"
  quit 1
end

* vectors under the post step's names
let vout = v(rfout_p)-v(rfout_n)
settype voltage vout
let vcg = v(xdut.vcg)
let clock = v(xdut.xrail.clk)
write spur.raw vout vcg clock
.endc
.end
