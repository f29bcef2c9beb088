# OpenSTA: arrival at one output port from one input port, each edge pair in max and min analysis
#   sta -no_init -exit tcl/paths.tcl  with LIB, DESIGN, TOP, SLEW (ns), FROM and TO (ports) and
#   CASES ("port level ...", the ports held at a level) in the environment
source tcl/timed_design.tcl
foreach {port level} $::env(CASES) {
    set_case_analysis $level [get_ports $port]
}

set input $::env(FROM)
set output $::env(TO)
foreach from {rise fall} {
    foreach to {rise fall} {
        foreach analysis {max min} {
            set paths [find_timing_paths -${from}_from [get_ports $input] -${to}_to [get_ports $output] -path_delay $analysis]
            if {[llength $paths] == 0} {
                puts "arrival $input $from $output $to $analysis: none"
            } else {
                set point [lindex [get_property [lindex $paths 0] points] end]
                puts "arrival $input $from $output $to $analysis: [format %.5f [get_property $point arrival]]"
            }
        }
    }
}
