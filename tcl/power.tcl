# OpenSTA: power of one fa_2 with A toggling and B and CIN still
#   sta -no_init -exit tcl/power.tcl  with LIB, DENSITY (per ns), LOAD (pF) and SLEW (ns) in the environment
read_liberty $::env(LIB)
read_verilog tests/cases/fa2_alone.v
link_design fa2_alone

# B and CIN are held by their activity, because under set_case_analysis
# report_power still gave them the default input activity
set_power_activity -input_ports [get_ports a] -density $::env(DENSITY) -duty 0.5
set_power_activity -input_ports [get_ports b] -density 0 -duty 1
set_power_activity -input_ports [get_ports cin] -density 0 -duty 0
set_load $::env(LOAD) [get_ports {sum cout}]
set_input_transition $::env(SLEW) [all_inputs]

# each internal_power group's weight and energy
sta::set_debug power 2
report_power -digits 6
