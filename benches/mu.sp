two-port stability of the whole driver, both ranges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sisterpairdriver.sp
.include $ROOT/benches/rig.sp
.include $ROOT/benches/rail_hold.sp
.include $ROOT/benches/rail_level.sp
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vsrc_p src_p 0 dc 0 ac 1 0
vsrc_n src_n 0 dc 0 ac 1 180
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

* The loops' counters and running extremes live in the constant plot, which
* every later plot sees, so that let updates them there.
setplot const
let round = 0
let sweep = 0
let k = 0
let mu_least = 1e9
let mup_least = 1e9
let mu_ghz = 0
let mup_ghz = 0
let s22_most = 0
while round < 2

  * Drive the input, then the output, each with the other port terminated.
  * A decade sweep reaches 20 GHz and a 10 MHz sweep resolves the band,
  * where a dip only 40 to 60 MHz wide falls between decade points.
  let sweep = 0
  let mu_least = 1e9
  let mup_least = 1e9
  let s22_most = 0
  while sweep < 2
    alter vsrc_p acmag = 1
    alter vsrc_n acmag = 1
    alter vload_p acmag = 0
    alter vload_n acmag = 0
    if sweep = 0
      ac dec 100 0.1g 20g
    else
      ac lin 251 1.5g 4g
    end
    set in_plot = $curplot
    alter vsrc_p acmag = 0
    alter vsrc_n acmag = 0
    alter vload_p acmag = 1
    alter vload_n acmag = 1
    alter vload_n acphase = 180
    if sweep = 0
      ac dec 100 0.1g 20g
    else
      ac lin 251 1.5g 4g
    end

    * differential waves at 100 ohm
    let v1a = {$in_plot}.v(rfin_p) - {$in_plot}.v(rfin_n)
    let i1a = ({$in_plot}.v(src_p) - {$in_plot}.v(src_n) - v1a)/100
    let v2a = {$in_plot}.v(rfout_p) - {$in_plot}.v(rfout_n)
    let i2a = -v2a/100
    let v1b = v(rfin_p) - v(rfin_n)
    let i1b = -v1b/100
    let v2b = v(rfout_p) - v(rfout_n)
    let i2b = (v(load_p) - v(load_n) - v2b)/100
    let s11 = (v1a - 100*i1a)/(v1a + 100*i1a)
    let s21 = (v2a - 100*i2a)/(v1a + 100*i1a)
    let s12 = (v1b - 100*i1b)/(v2b + 100*i2b)
    let s22 = (v2b - 100*i2b)/(v2b + 100*i2b)

    * Edwards-Sinsky factors, seen from the input and from the output
    let delta = s11*s22 - s12*s21
    let mu = (1 - mag(s11)^2)/(mag(s22 - delta*conj(s11)) + mag(s12*s21))
    let mup = (1 - mag(s22)^2)/(mag(s11 - delta*conj(s22)) + mag(s12*s21))
    let freq = real(frequency)

    * smallest factors of both sweeps and their frequencies
    let k = 0
    while k < length(mu)
      if mu[k] < mu_least
        let mu_least = mu[k]
        let mu_ghz = freq[k]/1e9
      end
      if mup[k] < mup_least
        let mup_least = mup[k]
        let mup_ghz = freq[k]/1e9
      end
      if mag(s22[k]) > s22_most
        let s22_most = mag(s22[k])
      end
      let k = k + 1
    end
    let sweep = sweep + 1
  end

  * figures under the range's name
  if round = 0
    let mu_high = mu_least
    let mup_high = mup_least
    let s22_high_db = db(s22_most)
    let mu_high_ghz = mu_ghz
    let mup_high_ghz = mup_ghz
    print mu_high mup_high s22_high_db mu_high_ghz mup_high_ghz
  else
    let mu_low = mu_least
    let mup_low = mup_least
    let s22_low_db = db(s22_most)
    let mu_low_ghz = mu_ghz
    let mup_low_ghz = mup_ghz
    print mu_low mup_low s22_low_db mu_low_ghz mup_low_ghz
  end
  alter vrange dc = 0
  let round = round + 1
end
.endc
.end
