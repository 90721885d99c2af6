* Regulated cascode-gate rail
.subckt cg_rail en iref vcg rail_ok vdd vss
xosc en clk vdd vss cg_osc
xpump clk vpump vdd vss cg_pump

* feedback taken at vcg itself
xreg en iref vcg vcg vpump vhi vlo ref_ok vdd vss cg_reg
xok en vcg vhi vlo iref ref_ok rail_ok vdd vss cg_ok
xdec vcg vss cg_decap
.ends
