* Pump reservoir held for small-signal benches in the bench rig
* An operating point cannot hold a running pump, so the small-signal benches
* hold its reservoir at the pump's settled level (1.91 to 1.94 times vdd in
* the rail bench) with this source. The regulator, its reference and clamp,
* rail_ok and everything after them are solved. The source sits on the
* chip's own ground: held from the bench's ground, the reservoir's
* capacitors would shunt the ground bond wire and resonate with it.
vpump_hold xdut.xrail.vpump vss_chip {1.9*vdd}
