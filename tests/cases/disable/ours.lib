/* Our side of the disable-check pair: index_1 has a point that the kit's lacks, and index_2 lacks one that the kit's has */
library ("disable_pair_ours") {
    time_unit : "1ns";
    cell ("cell_x") {
        pin ("Z") {
            direction : "output";
            timing () {
                cell_fall ("t_3_2") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.03");
                    values("0.040, 0.040", \
                        "0.030, 0.030", \
                        "0.010, 0.012");
                }
                cell_rise ("t_3_2") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.03");
                    values("0.060, 0.064", \
                        "0.070, 0.074", \
                        "0.090, 0.100");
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
            timing () {
                cell_fall ("t_2_2") {
                    index_1("0.1, 0.4");
                    index_2("0.01, 0.03");
                    values("0.100, 0.100", \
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
        }
    }
}
