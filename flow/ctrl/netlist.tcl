# Routed control logic netlist

# Logic cells with their supply pins, fillers left out
read_db $::env(RESULTS)/6_final.odb
write_verilog -include_pwr_gnd -remove_cells $::env(FILLERS) $::env(NETLIST)
