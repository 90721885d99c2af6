stepped-power compression, both ranges
* Seventeen steps of available power, -20 to +12 dBm in 2 dB, each ramped over
* 10 ns and held 20 cycles, for each range in turn.
* The post step (python -m sisterpairdriver.pstep) reads both raw files.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}

* source envelope, peak volts per side
venv env 0 pwl(0 0 10.0n 0.04472 18.2n 0.04472 28.2n 0.05630 36.4n 0.05630 46.4n 0.07088 
+ 54.6n 0.07088 64.6n 0.08923 72.8n 0.08923 82.8n 0.11233 91.0n 0.11233 101.0n 0.14142 
+ 109.2n 0.14142 119.2n 0.17804 127.4n 0.17804 137.4n 0.22414 145.6n 0.22414 
+ 155.6n 0.28217 163.8n 0.28217 173.8n 0.35523 182.0n 0.35523 192.0n 0.44721 
+ 200.2n 0.44721 210.2n 0.56301 218.4n 0.56301 228.4n 0.70879 236.6n 0.70879 
+ 246.6n 0.89231 254.8n 0.89231 264.8n 1.12335 273.0n 1.12335 283.0n 1.41421 
+ 291.2n 1.41421 301.2n 1.78039 309.4n 1.78039)
bsrc_p src_p 0 v = v(env)*sin(2*pi*2.45e9*time)
bsrc_n src_n 0 v = -v(env)*sin(2*pi*2.45e9*time)

.options method=gear reltol=1e-4
.save v(env) v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
+ v(vsup) i(vvdd) v(vdd_chip) v(vss_chip) i(vbw_vdd) i(vbw_vss)
+ v(xdut.xrf.d1a) v(xdut.xrf.d1b) v(xdut.xrf.d2a) v(xdut.xrf.d2b) v(xdut.xrf.d3a) v(xdut.xrf.d3b) v(xdut.xrf.d4a) v(xdut.xrf.d4b)
+ v(xdut.xrf.pre_p) v(xdut.xrf.pre_n)
+ l.xdut.xrf.xdat.lp1a#branch l.xdut.xrf.xdat.lp1b#branch l.xdut.xrf.xdat.lp2a#branch l.xdut.xrf.xdat.lp2b#branch
+ l.xdut.xrf.xdat.lp3a#branch l.xdut.xrf.xdat.lp3b#branch l.xdut.xrf.xdat.lp4a#branch l.xdut.xrf.xdat.lp4b#branch
+ l.xdut.xrf.xring.x12.l1#branch l.xdut.xrf.xring.x23.l1#branch l.xdut.xrf.xring.x34.l1#branch l.xdut.xrf.xring.x41.l1#branch
+ l.xdut.xrf.xring.xs12.l1#branch l.xdut.xrf.xring.xs23.l1#branch l.xdut.xrf.xring.xs34.l1#branch l.xdut.xrf.xring.xs41.l1#branch

.control
set num_threads=1
let round = 0
while round < 2

  * one range
  tran 5p 309.4n 0 5p

  * drains, preamp, network and ring currents under the measurement's names
  let d1a = v(xdut.xrf.d1a)
  let d1b = v(xdut.xrf.d1b)
  let d2a = v(xdut.xrf.d2a)
  let d2b = v(xdut.xrf.d2b)
  let d3a = v(xdut.xrf.d3a)
  let d3b = v(xdut.xrf.d3b)
  let d4a = v(xdut.xrf.d4a)
  let d4b = v(xdut.xrf.d4b)
  let pre_p = v(xdut.xrf.pre_p)
  let pre_n = v(xdut.xrf.pre_n)
  let vsd1a = l.xdut.xrf.xdat.lp1a#branch
  let vsd1b = -l.xdut.xrf.xdat.lp1b#branch
  let vsd2a = l.xdut.xrf.xdat.lp2a#branch
  let vsd2b = -l.xdut.xrf.xdat.lp2b#branch
  let vsd3a = l.xdut.xrf.xdat.lp3a#branch
  let vsd3b = -l.xdut.xrf.xdat.lp3b#branch
  let vsd4a = l.xdut.xrf.xdat.lp4a#branch
  let vsd4b = -l.xdut.xrf.xdat.lp4b#branch
  let vsct = -(vsd1a+vsd1b+vsd2a+vsd2b+vsd3a+vsd3b+vsd4a+vsd4b)
  let vc12 = l.xdut.xrf.xring.x12.l1#branch - l.xdut.xrf.xring.x41.l1#branch + l.xdut.xrf.xring.xs12.l1#branch
  let vc23 = l.xdut.xrf.xring.x23.l1#branch - l.xdut.xrf.xring.x12.l1#branch + l.xdut.xrf.xring.xs23.l1#branch
  let vc34 = l.xdut.xrf.xring.x34.l1#branch - l.xdut.xrf.xring.x23.l1#branch + l.xdut.xrf.xring.xs34.l1#branch
  let vc41 = l.xdut.xrf.xring.x41.l1#branch - l.xdut.xrf.xring.x34.l1#branch + l.xdut.xrf.xring.xs41.l1#branch
  settype current vsct vc12 vc23 vc34 vc41

  * high range first, then low range
  if round = 0
    set rawfile = pstep_high.raw
  else
    set rawfile = pstep_low.raw
  end
  write $rawfile v(env) v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vvdd) v(vdd_chip) v(vss_chip) i(vbw_vdd) i(vbw_vss) vc12 vc23 vc34 vc41 d1a d1b d2a d2b d3a d3b d4a d4b vsd1a vsd1b vsd2a vsd2b vsd3a vsd3b vsd4a vsd4b vsct pre_p pre_n
  alter vrange dc=0
  let round = round + 1
end
.endc
.end
