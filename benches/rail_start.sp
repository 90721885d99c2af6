* Pump reservoir at its settled level
* The operating point of a transient bench holds the pump's reservoir at
* this level (1.91 to 1.94 times vdd in the rail bench) and solves the
* regulator and everything after it, so vcg starts at the regulator's own
* output. The pump takes the reservoir over at t = 0.
.ic v(xdut.xrail.vpump)={1.9*vdd}
