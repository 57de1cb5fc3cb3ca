library ("kit_case") {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("flop") {
        area : 25.024;
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1200000000, 0.2500000000, 0.4000000000", \
                        "0.0500000000, 0.1800000000, 0.3300000000", \
                        "-0.0300000000, 0.1000000000, 0.2600000000");
                }
                timing_type : "recovery_rising";
            }
        }
    }
}
