model output network
* The core at its bias, with its cascode-node coils, source ring and the
* distributed active transformer, seen as ten ports: the eight drains and the
* two output pins. A unit current into one port at a time gives one column of
* the impedance matrix, high range then low range. The output pins carry
* 1 Mohm to ground for a dc path only; the model loads them with the rig's
* 50 ohm per side. The model command sets vgd to the driver's gate voltage
* over its ground pin, since this ring, like the driver's, lifts the sources.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/xnode.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/dat.sp
.param vgd=0.45
vsup vdd 0 {vdd}
* regulated cascode-gate rail, settled
.include $ROOT/benches/rail_level.sp
vvcg vcg 0 {vcg_bench}
vgt g 0 {vgd}
von on 0 {vdd}
vonb onb 0 0
von2 on2 0 {vdd}
eon2b on2b 0 vdd on2 1
xcore g g g g g g g g
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ c12 c23 c34 c41
+ on onb on2 on2b on onb on2 on2b vcg vdd 0 core
xxnode x1a x1b x2a x2b x3a x3b x4a x4b xnode
xring c12 c23 c34 c41 0 ring
xdat d1a d1b d2a d2b d3a d3b d4a d4b vdd out_p out_n dat
rdcp out_p 0 1meg
rdcn out_n 0 1meg

* port currents
ip1a 0 d1a dc 0 ac 0
ip1b 0 d1b dc 0 ac 0
ip2a 0 d2a dc 0 ac 0
ip2b 0 d2b dc 0 ac 0
ip3a 0 d3a dc 0 ac 0
ip3b 0 d3b dc 0 ac 0
ip4a 0 d4a dc 0 ac 0
ip4b 0 d4b dc 0 ac 0
ipop 0 out_p dc 0 ac 0
ipon 0 out_n dc 0 ac 0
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

  * one column per port
  foreach port ip1a ip1b ip2a ip2b ip3a ip3b ip4a ip4b ipop ipon
    alter $port ac=1
    ac lin 11 2.4g 2.5g
    let r1a = real(v(d1a))
    let i1a = imag(v(d1a))
    let r1b = real(v(d1b))
    let i1b = imag(v(d1b))
    let r2a = real(v(d2a))
    let i2a = imag(v(d2a))
    let r2b = real(v(d2b))
    let i2b = imag(v(d2b))
    let r3a = real(v(d3a))
    let i3a = imag(v(d3a))
    let r3b = real(v(d3b))
    let i3b = imag(v(d3b))
    let r4a = real(v(d4a))
    let i4a = imag(v(d4a))
    let r4b = real(v(d4b))
    let i4b = imag(v(d4b))
    let rop = real(v(out_p))
    let iop = imag(v(out_p))
    let ron = real(v(out_n))
    let ion = imag(v(out_n))
    wrdata model_z_{$range}_{$port}.txt r1a i1a r1b i1b r2a i2a r2b i2b r3a i3a r3b i3b r4a i4a r4b i4b rop iop ron ion
    alter $port ac=0
  end

  * low range: pairs 2 and 4 off, their primaries shorted, every trim closed
  alter von2 dc=0
  let round = round + 1
end
.endc
.end
