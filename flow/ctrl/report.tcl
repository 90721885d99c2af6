# Routed control logic check

# Corners and routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(CONSTRAINTS)
read_spef $::env(RESULTS)/6_final.spef

# Paths of each corner
foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -path_delay min_max -scenes $corner -fields {slew cap} -digits 4
}

# Worst slack over both corners
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Electrical and antenna rules
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_antennas
