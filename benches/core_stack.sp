core drain current at the knee
* Every pair at full gate drive with its drains held at the 0.3 V knee,
* the corners grounded and the high range selected. A pair that lost part of
* its width or a strap shows as the lowest drain current.
.param vgate=1.1 vknee=0.3
vsup vdd 0 {vdd}
* regulated cascode-gate rail, settled
.include $ROOT/benches/rail_level.sp
vvcg vcg 0 {vcg_bench}
vgate g 0 {vgate}
vknee k 0 {vknee}
vd1a k d1a 0
vd1b k d1b 0
vd2a k d2a 0
vd2b k d2b 0
vd3a k d3a 0
vd3b k d3b 0
vd4a k d4a 0
vd4b k d4b 0
xcore g g g g g g g g
+ d1a d1b d2a d2b d3a d3b d4a d4b
+ x1a x1b x2a x2b x3a x3b x4a x4b
+ 0 0 0 0
+ vdd 0 vdd 0 vdd 0 vdd 0 vcg vdd 0 core
.options method=gear reltol=1e-4
.control
set num_threads=1
op

* lowest and total drain current
let low = i(vd1a)
let total = 0
foreach drain vd1a vd1b vd2a vd2b vd3a vd3b vd4a vd4b
  let now = i($drain)
  let total = total + now
  if now < low
    let low = now
  end
end
let i_knee_min_ma = low * 1000
let i_knee_total_ma = total * 1000
echo "i_knee_min_ma = $&i_knee_min_ma"
echo "i_knee_total_ma = $&i_knee_total_ma"
.endc
.end
