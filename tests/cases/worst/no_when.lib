/* two arcs, neither with when groups */
library ("worst_case") {
    cell ("x") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.10, 0.20", "0.30, 0.40");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.10, 0.20", "0.30, 0.40");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.041, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.071", "0.11, 0.23");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.10, 0.20", "0.30, 0.40");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.10, 0.20", "0.30, 0.40");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.041, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.071", "0.11, 0.23");
                }
                related_pin : "B";
            }
        }
    }
}
