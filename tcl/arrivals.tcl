# OpenSTA: arrival at every output edge from every input edge of a one-cell design
#   sta -no_init -exit tcl/arrivals.tcl  with LIB, DESIGN, TOP, SLEW (ns) and LOAD (pF) in the environment
source tcl/timed_design.tcl
set_load $::env(LOAD) [all_outputs]

foreach input [lmap port [all_inputs] {get_full_name $port}] {
    foreach output [lmap port [all_outputs] {get_full_name $port}] {
        foreach from {rise fall} {
            foreach to {rise fall} {
                set paths [find_timing_paths -${from}_from [get_ports $input] -${to}_to [get_ports $output]]
                if {[llength $paths] == 0} {
                    puts "edges $input $from $output $to: none"
                } else {
                    # inputs arrive at 0 and outputs are due at the period
                    set arrival [expr {10.0 - [get_property [lindex $paths 0] slack]}]
                    puts "edges $input $from $output $to: [format %.5f $arrival]"
                }
            }
        }
    }
}
