preamp feedback loop gain
* The prestab command puts the corner's models, seed and cells ahead of this
* deck, with a Tian probe (vprobe, iprobe) at the drain end of each feedback
* resistor inside the preamp.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp

* supply and pins
vvdd vsup 0 {vdd}
lbw_vdd vsup bwd 1n
rbw_vdd bwd vdd 0.1
lbw_vss 0 bws 1n
rbw_vss bws vss 0.1
iiref vsup iref 100u
ven en 0 {vdd}
vrange range_hi 0 {vdd}

* RF source, centre grounded (rsp, rsn) or floating (rsd)
rsp rfin_p 0 50
rsn rfin_n 0 50
rsd rfin_p rfin_n 1e12
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n en range_hi iref vdd vss sisterpairdriver

* pump reservoir held at its settled level on the chip's ground, as in
* benches/rail_hold.sp, which names the rig's nodes
vpump_hold xdut.xrail.vpump vss {1.9*vdd}
.include $ROOT/benches/rail_level.sp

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

* the loop's vectors in the constant plot, which every later plot sees
setplot const
let vhigh = @vvdd[dc]
set pm_min = 180

foreach range high low
  strcmp differs $range high
  if $differs eq 0
    alter vrange dc=$&vhigh
  else
    alter vrange dc=0
  end
  foreach source ground float
    strcmp differs $source ground
    if $differs eq 0
      alter rsp 50
      alter rsn 50
      alter rsd 1e12
    else
      alter rsp 1e12
      alter rsn 1e12
      alter rsd 100
    end
    foreach mode dm cm
      strcmp differs $mode dm
      if $differs eq 0
        let sign = -1
      else
        let sign = 1
      end

      * voltage injection
      alter @v.xdut.xrf.xpre.vprobep[acmag] = 1
      alter @v.xdut.xrf.xpre.vproben[acmag] = sign
      alter @i.xdut.xrf.xpre.iprobep[acmag] = 0
      alter @i.xdut.xrf.xpre.iproben[acmag] = 0
      ac dec 100 100meg 20g
      let v1 = v(xdut.xrf.xpre.cp)
      let i1 = i(v.xdut.xrf.xpre.vprobep)
      set first = $curplot

      * current injection
      alter @v.xdut.xrf.xpre.vprobep[acmag] = 0
      alter @v.xdut.xrf.xpre.vproben[acmag] = 0
      alter @i.xdut.xrf.xpre.iprobep[acmag] = 1
      alter @i.xdut.xrf.xpre.iproben[acmag] = sign
      ac dec 100 100meg 20g
      let v2 = v(xdut.xrf.xpre.cp)
      let i2 = i(v.xdut.xrf.xpre.vprobep)

      * loop gain after Tian, positive for negative feedback
      let loop = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
      let gain_db = db(loop)
      let phase_deg = 180/pi*cph(loop)
      let peak_db = vecmax(gain_db)
      echo "pre_{$mode}_{$source}_{$range}_peak_db = $&peak_db"
      if peak_db > 0
        meas ac f_cross when gain_db=0 fall=last
        meas ac phase_cross find phase_deg when gain_db=0 fall=last
        let margin = 180 + phase_cross
        let cross_ghz = f_cross/1e9
        echo "pre_{$mode}_{$source}_{$range}_ghz = $&cross_ghz"
      else
        let margin = 180
      end
      echo "pre_{$mode}_{$source}_{$range}_deg = $&margin"
      if margin < $pm_min
        set pm_min = "$&margin"
      end
    end
  end
end
echo "pre_pm_min_deg = $pm_min"
.endc
.end
