stepped-power compression, both ranges
* Sixteen steps of available power, -20 to +10 dBm in 2 dB, each ramped over
* 10 ns and held 20 cycles, for each range in turn. +10 dBm is the driver's
* rated maximum input.
* The post step (python -m sisterpairdriver.pstep) reads both raw files.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/rail_start.sp
.include $ROOT/benches/rail_level.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}

* source envelope, peak volts per side
venv env 0 pwl(0 0 10.0n 0.04472 18.2n 0.04472 28.2n 0.05630 36.4n 0.05630 46.4n 0.07088 
+ 54.6n 0.07088 64.6n 0.08923 72.8n 0.08923 82.8n 0.11233 91.0n 0.11233 101.0n 0.14142 
+ 109.2n 0.14142 119.2n 0.17804 127.4n 0.17804 137.4n 0.22414 145.6n 0.22414 
+ 155.6n 0.28217 163.8n 0.28217 173.8n 0.35523 182.0n 0.35523 192.0n 0.44721 
+ 200.2n 0.44721 210.2n 0.56301 218.4n 0.56301 228.4n 0.70879 236.6n 0.70879 
+ 246.6n 0.89231 254.8n 0.89231 264.8n 1.12335 273.0n 1.12335 283.0n 1.41421 
+ 291.2n 1.41421)
bsrc_p src_p 0 v = v(env)*sin(2*pi*2.45e9*time)
bsrc_n src_n 0 v = -v(env)*sin(2*pi*2.45e9*time)

.options method=gear reltol=1e-4
.save v(env) v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
+ v(vsup) i(vvdd) v(vdd_chip) v(vss_chip) i(vbw_vdd) i(vbw_vss) v(xdut.vcg)
+ v(xdut.xrf.d1a) v(xdut.xrf.d1b) v(xdut.xrf.d2a) v(xdut.xrf.d2b) v(xdut.xrf.d3a) v(xdut.xrf.d3b) v(xdut.xrf.d4a) v(xdut.xrf.d4b)
+ v(xdut.xrf.pre_p) v(xdut.xrf.pre_n)
+ l.xdut.xrf.xdat.lp1a#branch l.xdut.xrf.xdat.lp1b#branch l.xdut.xrf.xdat.lp2a#branch l.xdut.xrf.xdat.lp2b#branch
+ l.xdut.xrf.xdat.lp3a#branch l.xdut.xrf.xdat.lp3b#branch l.xdut.xrf.xdat.lp4a#branch l.xdut.xrf.xdat.lp4b#branch
+ l.xdut.xrf.xring.x12.l1#branch l.xdut.xrf.xring.x23.l1#branch l.xdut.xrf.xring.x34.l1#branch l.xdut.xrf.xring.x41.l1#branch
+ l.xdut.xrf.xring.xs12.l1#branch l.xdut.xrf.xring.xs23.l1#branch l.xdut.xrf.xring.xs34.l1#branch l.xdut.xrf.xring.xs41.l1#branch
+ v(xdut.xrf.g1a) v(xdut.xrf.g1b) v(xdut.xrf.g2a) v(xdut.xrf.g2b) v(xdut.xrf.g3a) v(xdut.xrf.g3b) v(xdut.xrf.g4a) v(xdut.xrf.g4b)
+ v(xdut.xrf.x1a) v(xdut.xrf.x1b) v(xdut.xrf.x2a) v(xdut.xrf.x2b) v(xdut.xrf.x3a) v(xdut.xrf.x3b) v(xdut.xrf.x4a) v(xdut.xrf.x4b)
+ v(xdut.xrf.c12) v(xdut.xrf.c23) v(xdut.xrf.c34) v(xdut.xrf.c41)
+ v(xdut.xrf.xcore.cg1) v(xdut.xrf.xcore.cg2) v(xdut.xrf.xcore.cg3) v(xdut.xrf.xcore.cg4)
+ v(xdut.xrf.xcore.xs1_sa) v(xdut.xrf.xcore.xs1_sm) v(xdut.xrf.xcore.xs1_sb)
+ v(xdut.xrf.xcore.xs2_sa) v(xdut.xrf.xcore.xs2_sm) v(xdut.xrf.xcore.xs2_sb)
+ v(xdut.xrf.xcore.xs1_ta) v(xdut.xrf.xcore.xs1_tb) v(xdut.xrf.xcore.xs2_ta) v(xdut.xrf.xcore.xs2_tb)
+ v(xdut.xrf.xcore.xs1_shift) v(xdut.xrf.xcore.xs1_shift_b) v(xdut.xrf.xcore.xs2_shift) v(xdut.xrf.xcore.xs2_shift_b) v(xdut.on2)
+ v(xdut.on2_b)
+ v(xdut.xrf.gate_p) v(xdut.xrf.gate_n) v(xdut.xrf.xpre.cp) v(xdut.xrf.xpre.cn)

.control
set num_threads=1
let round = 0
while round < 2

  * one range
  tran 5p 291.2n 0 5p

  * stop unless the rail started inside its window
  let vcg_start_v = v(xdut.vcg)[0]
  echo "vcg_start_v = $&vcg_start_v"
  if vcg_start_v < vcg_floor | vcg_start_v > vcg_ceiling
    echo "the cascode-gate rail is outside its window"
    quit 1
  end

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

  * core common-source devices, source at the corners
  let lv_cs1a_vds = v(xdut.xrf.x1a) - v(xdut.xrf.c41)
  let lv_cs1a_vgs = v(xdut.xrf.g1a) - v(xdut.xrf.c41)
  let lv_cs1a_vgd = v(xdut.xrf.g1a) - v(xdut.xrf.x1a)
  let lv_cs1b_vds = v(xdut.xrf.x1b) - v(xdut.xrf.c12)
  let lv_cs1b_vgs = v(xdut.xrf.g1b) - v(xdut.xrf.c12)
  let lv_cs1b_vgd = v(xdut.xrf.g1b) - v(xdut.xrf.x1b)
  let lv_cs2a_vds = v(xdut.xrf.x2a) - v(xdut.xrf.c12)
  let lv_cs2a_vgs = v(xdut.xrf.g2a) - v(xdut.xrf.c12)
  let lv_cs2a_vgd = v(xdut.xrf.g2a) - v(xdut.xrf.x2a)
  let lv_cs2b_vds = v(xdut.xrf.x2b) - v(xdut.xrf.c23)
  let lv_cs2b_vgs = v(xdut.xrf.g2b) - v(xdut.xrf.c23)
  let lv_cs2b_vgd = v(xdut.xrf.g2b) - v(xdut.xrf.x2b)
  let lv_cs3a_vds = v(xdut.xrf.x3a) - v(xdut.xrf.c23)
  let lv_cs3a_vgs = v(xdut.xrf.g3a) - v(xdut.xrf.c23)
  let lv_cs3a_vgd = v(xdut.xrf.g3a) - v(xdut.xrf.x3a)
  let lv_cs3b_vds = v(xdut.xrf.x3b) - v(xdut.xrf.c34)
  let lv_cs3b_vgs = v(xdut.xrf.g3b) - v(xdut.xrf.c34)
  let lv_cs3b_vgd = v(xdut.xrf.g3b) - v(xdut.xrf.x3b)
  let lv_cs4a_vds = v(xdut.xrf.x4a) - v(xdut.xrf.c34)
  let lv_cs4a_vgs = v(xdut.xrf.g4a) - v(xdut.xrf.c34)
  let lv_cs4a_vgd = v(xdut.xrf.g4a) - v(xdut.xrf.x4a)
  let lv_cs4b_vds = v(xdut.xrf.x4b) - v(xdut.xrf.c41)
  let lv_cs4b_vgs = v(xdut.xrf.g4b) - v(xdut.xrf.c41)
  let lv_cs4b_vgd = v(xdut.xrf.g4b) - v(xdut.xrf.x4b)

  * core cascodes
  let hv_cg1a_vds = d1a - v(xdut.xrf.x1a)
  let hv_cg1a_vgd = v(xdut.xrf.xcore.cg1) - d1a
  let hv_cg1b_vds = d1b - v(xdut.xrf.x1b)
  let hv_cg1b_vgd = v(xdut.xrf.xcore.cg1) - d1b
  let hv_cg2a_vds = d2a - v(xdut.xrf.x2a)
  let hv_cg2a_vgd = v(xdut.xrf.xcore.cg2) - d2a
  let hv_cg2b_vds = d2b - v(xdut.xrf.x2b)
  let hv_cg2b_vgd = v(xdut.xrf.xcore.cg2) - d2b
  let hv_cg3a_vds = d3a - v(xdut.xrf.x3a)
  let hv_cg3a_vgd = v(xdut.xrf.xcore.cg3) - d3a
  let hv_cg3b_vds = d3b - v(xdut.xrf.x3b)
  let hv_cg3b_vgd = v(xdut.xrf.xcore.cg3) - d3b
  let hv_cg4a_vds = d4a - v(xdut.xrf.x4a)
  let hv_cg4a_vgd = v(xdut.xrf.xcore.cg4) - d4a
  let hv_cg4b_vds = d4b - v(xdut.xrf.x4b)
  let hv_cg4b_vgd = v(xdut.xrf.xcore.cg4) - d4b

  * range switches of pairs 1 and 2: cascode-gate pull-down, primary short, drain trim
  let lv_sw1_vds = v(xdut.xrf.xcore.cg1) - v(vss_chip)
  let lv_sw2_vds = v(xdut.xrf.xcore.cg2) - v(vss_chip)
  let lv_sw2_vgd = v(xdut.on2_b) - v(xdut.xrf.xcore.cg2)
  let hv_short1a_vds = v(xdut.xrf.xcore.xs1_sa) - v(xdut.xrf.xcore.xs1_sm)
  let hv_short1b_vds = v(xdut.xrf.xcore.xs1_sm) - v(xdut.xrf.xcore.xs1_sb)
  let hv_short2a_vds = v(xdut.xrf.xcore.xs2_sa) - v(xdut.xrf.xcore.xs2_sm)
  let hv_short2b_vds = v(xdut.xrf.xcore.xs2_sm) - v(xdut.xrf.xcore.xs2_sb)
  let hv_short2_vgs = v(xdut.on2_b) - v(xdut.xrf.xcore.xs2_sa)
  let hv_trim1_vds = v(xdut.xrf.xcore.xs1_ta) - v(xdut.xrf.xcore.xs1_tb)
  let hv_trim2_vds = v(xdut.xrf.xcore.xs2_ta) - v(xdut.xrf.xcore.xs2_tb)

  * range switches of pairs 1 and 2: pull-up to vcg and its level shifter
  let hv_pu1_vds = v(xdut.vcg) - v(xdut.xrf.xcore.cg1)
  let hv_pu1_vgs = v(xdut.vcg) - v(xdut.xrf.xcore.xs1_shift_b)
  let hv_pu2_vds = v(xdut.vcg) - v(xdut.xrf.xcore.cg2)
  let hv_pu2_vgs = v(xdut.vcg) - v(xdut.xrf.xcore.xs2_shift_b)
  let lv_ls1_vds = v(xdut.vcg) - v(xdut.xrf.xcore.xs1_shift)
  let lv_ls1_vgd = v(xdut.xrf.xcore.xs1_shift) - v(xdut.xrf.xcore.xs1_shift_b)
  let lv_ls2_vds = v(xdut.vcg) - v(xdut.xrf.xcore.xs2_shift)
  let lv_ls2_vgd = v(xdut.xrf.xcore.xs2_shift) - v(xdut.xrf.xcore.xs2_shift_b)
  let lv_ls2n_vgd = v(xdut.on2) - v(xdut.xrf.xcore.xs2_shift_b)

  * preamp and its cascodes
  let lv_prep_vds = v(xdut.xrf.xpre.cp) - v(vss_chip)
  let lv_prep_vgs = v(xdut.xrf.gate_p) - v(vss_chip)
  let lv_prep_vgd = v(xdut.xrf.gate_p) - v(xdut.xrf.xpre.cp)
  let lv_pren_vds = v(xdut.xrf.xpre.cn) - v(vss_chip)
  let lv_pren_vgs = v(xdut.xrf.gate_n) - v(vss_chip)
  let lv_pren_vgd = v(xdut.xrf.gate_n) - v(xdut.xrf.xpre.cn)
  let hv_prep_vds = pre_p - v(xdut.xrf.xpre.cp)
  let hv_pren_vds = pre_n - v(xdut.xrf.xpre.cn)
  let hv_prep_vgd = pre_p - v(xdut.vcg)
  let hv_pren_vgd = pre_n - v(xdut.vcg)

  * high range first, then low range
  if round = 0
    set rawfile = pstep_high.raw
  else
    set rawfile = pstep_low.raw
  end
  write $rawfile v(env) v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vsup) i(vvdd) v(vdd_chip) v(vss_chip) i(vbw_vdd) i(vbw_vss) vc12 vc23 vc34 vc41 d1a d1b d2a d2b d3a d3b d4a d4b vsd1a vsd1b vsd2a vsd2b vsd3a vsd3b vsd4a vsd4b vsct pre_p pre_n
+ lv_cs1a_vds lv_cs1a_vgs lv_cs1a_vgd lv_cs1b_vds lv_cs1b_vgs lv_cs1b_vgd lv_cs2a_vds lv_cs2a_vgs lv_cs2a_vgd lv_cs2b_vds lv_cs2b_vgs lv_cs2b_vgd
+ lv_cs3a_vds lv_cs3a_vgs lv_cs3a_vgd lv_cs3b_vds lv_cs3b_vgs lv_cs3b_vgd lv_cs4a_vds lv_cs4a_vgs lv_cs4a_vgd lv_cs4b_vds lv_cs4b_vgs lv_cs4b_vgd
+ hv_cg1a_vds hv_cg1a_vgd hv_cg1b_vds hv_cg1b_vgd hv_cg2a_vds hv_cg2a_vgd hv_cg2b_vds hv_cg2b_vgd
+ hv_cg3a_vds hv_cg3a_vgd hv_cg3b_vds hv_cg3b_vgd hv_cg4a_vds hv_cg4a_vgd hv_cg4b_vds hv_cg4b_vgd
+ lv_sw1_vds lv_sw2_vds lv_sw2_vgd hv_short1a_vds hv_short1b_vds hv_short2a_vds hv_short2b_vds hv_short2_vgs hv_trim1_vds hv_trim2_vds
+ lv_prep_vds lv_prep_vgs lv_prep_vgd lv_pren_vds lv_pren_vgs lv_pren_vgd hv_prep_vds hv_pren_vds hv_prep_vgd hv_pren_vgd
+ hv_pu1_vds hv_pu1_vgs hv_pu2_vds hv_pu2_vgs lv_ls1_vds lv_ls1_vgd lv_ls2_vds lv_ls2_vgd lv_ls2n_vgd
  alter vrange dc=0
  let round = round + 1
end
.endc
.end
