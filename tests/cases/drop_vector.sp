* Drop one contract vector from a raw file
* Batch ngspice wants a circuit and an analysis, so a lone resistor gets an op
rspare spare 0 1
.control
set num_threads=1
op
load pstep_high.raw
unlet i(vbw_vss)
write pstep_high.raw
.endc
.end
