# OpenSTA: LIB and DESIGN read, TOP linked, every port timed against a virtual clock with
# inputs of SLEW (ns); sourced from the project root by tcl/arrivals.tcl and tcl/paths.tcl
read_liberty $::env(LIB)
read_verilog $::env(DESIGN)
link_design $::env(TOP)

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(SLEW) [all_inputs]
