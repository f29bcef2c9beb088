/* when-less rise_transition 4.99 ps below a 100 ps side state and fall_transition 1.99 ps below a 20 ps one: inside 5% and 2 ps */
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
                    values("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.09501, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.01801", "0.11, 0.23");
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
                    values("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.100, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.020", "0.11, 0.23");
                }
                related_pin : "A";
                when : "B";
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
                    values("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.090, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.015", "0.11, 0.23");
                }
                related_pin : "A";
                when : "!B";
            }
        }
    }
    cell ("y") {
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
                    values("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.09501, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.01801", "0.11, 0.23");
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
                    values("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.090, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.015", "0.11, 0.23");
                }
                related_pin : "A";
                when : "B";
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
                    values("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.100, 0.083", "0.12, 0.25");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.036, 0.020", "0.11, 0.23");
                }
                related_pin : "A";
                when : "!B";
            }
        }
    }
}
