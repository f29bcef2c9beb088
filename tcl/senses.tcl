# OpenSTA: time every input edge of fa_2 to every edge of SUM and COUT
#   sta -no_init -exit tcl/senses.tcl  with LIB in the environment
read_liberty $::env(LIB)
read_verilog tests/cases/fa2_alone.v
link_design fa2_alone

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

foreach input {a b cin} {
    foreach output {sum cout} {
        foreach from {rise fall} {
            foreach to {rise fall} {
                set paths [find_timing_paths -${from}_from [get_ports $input] -${to}_to [get_ports $output]]
                if {[llength $paths] == 0} {
                    puts "edges $input $from $output $to: none"
                } else {
                    # inputs arrive at 0 and outputs are due at the period
                    set arrival [expr {10.0 - [get_property [lindex $paths 0] slack]}]
                    puts "edges $input $from $output $to: [format %.4f $arrival]"
                }
            }
        }
    }
}
