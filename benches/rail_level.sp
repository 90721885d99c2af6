* Cascode-gate rail in the benches
* Every driver bench stops unless vcg starts inside its window. The floor is
* the knee's need at slow_cold; the ceiling keeps the thin-oxide pull-downs
* 0.15 V under their 1.6 V limit.
.csparam vcg_floor=1.2
.csparam vcg_ceiling=1.45

* Benches of the core alone hold its cascode gates at the rail's level at tt
.param vcg_bench=1.3
