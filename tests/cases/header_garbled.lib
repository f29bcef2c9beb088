library ("garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns"
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
