/* The kit's side of the disable-check pair, with its when group first */
library ("disable_pair_kit") {
    time_unit : "1ns";
    cell ("cell_x") {
        pin ("Z") {
            direction : "output";
            timing () {
                cell_fall ("t_2_2") {
                    index_1("0.1, 0.4");
                    index_2("0.01, 0.03");
                    values("0.104, 0.100", \
                        "0.100, 0.100");
                }
                cell_rise ("t_2_2") {
                    index_1("0.1, 0.4");
                    index_2("0.01, 0.03");
                    values("0.100, 0.100", \
                        "0.200, 0.200");
                }
                related_pin : "EN";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                when : "A";
            }
            timing () {
                cell_fall ("t_2_3") {
                    index_1("0.1, 0.4");
                    index_2("0.01, 0.02, 0.03");
                    values("0.065, 0.040, 0.037", \
                        "0.012, 0.011, -0.008");
                }
                cell_rise ("t_2_3") {
                    index_1("0.1, 0.4");
                    index_2("0.01, 0.02, 0.03");
                    values("0.050, 0.061, 0.064", \
                        "0.097, 0.095, 0.080");
                }
                fall_transition ("scalar") {
                    values("0.0");
                }
                related_pin : "EN";
                rise_transition ("scalar") {
                    values("0.0");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
