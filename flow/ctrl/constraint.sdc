# Control logic constraints
current_design ctrl

# Virtual clock
# The decode has no clock. en and range_hi come from registers of the system's 50 MHz clock, so
# the paths are timed within one of its cycles.
create_clock -name vclk -period 20.0

# Inputs
# Register clock-to-output and wiring to the pins, driven as a kit buffer. rail_ok comes from the
# rail's comparator, whose output inverter is no stronger than a kit buffer, and is timed the same
# way although it has no clock.
set_input_delay -max 4.0 -clock vclk [get_ports {en range_hi rail_ok}]
set_input_delay -min 1.0 -clock vclk [get_ports {en range_hi rail_ok}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en range_hi rail_ok}]

# Outputs
# The range switches have no setup time. Each on_b line drives a switch_driver, whose input drew
# 15 fF of charge in a tt run with a 0.2 ns edge; the driver gives the 7.2 to 8.8 pF of range-switch
# gate. The on loads are the charge each line draws in a range_switch schematic run at tt after a
# 1 ns edge, the worse edge, within the edge itself, after which the shorts' 2.8 kohm bias resistors
# load it as a resistance (on2 also the trims').
set_output_delay -max 0.0 -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]
set_load 0.015 [get_ports {on1_b on2_b on3_b on4_b}]
set_load 0.7 [get_ports {on1 on3 on4}]
set_load 2.3 [get_ports on2]
set_load 0.02 [get_ports {bias_en rail_en}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
