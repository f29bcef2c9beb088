# Yosys: map a design onto one Liberty file and fail if any cell is not ours
#   yosys -c tcl/map.tcl  with LIB, DESIGN (a Verilog file) and TOP in the environment
yosys -import

set lib    $::env(LIB)
set design $::env(DESIGN)
set top    $::env(TOP)

read_verilog $design
read_liberty -lib $lib
synth -top $top -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
stat -liberty $lib

# Every cell of the result is one of the library's
select -assert-none t:* t:sky130_fd_sc_hd__* %d
select -assert-any t:sky130_fd_sc_hd__*
