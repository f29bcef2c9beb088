library ("garbled") {
    cell ("x") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_2") {
                    values("0.1, 0.2"
