# OpenSTA: power of the ebufn_2 driver of the bus stub with a toggling and te_b held low
#   sta -no_init -exit tcl/bus_power.tcl  with LIB, DENSITY (per ns) and SLEW (ns) in the environment
read_liberty $::env(LIB)
read_verilog tests/cases/bus_stub.v
link_design bus_stub

# te_b is held by its activity, as in power.tcl; set_case_analysis on top
# of it gave the same figures, so it is left out
set_power_activity -input_ports [get_ports a] -density $::env(DENSITY) -duty 0.5
set_power_activity -input_ports [get_ports te_b] -density 0 -duty 0
set_input_transition $::env(SLEW) [all_inputs]

report_power -instances [get_cells driver] -digits 6
