library ("kit_case") {
    time_unit : "1ns";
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
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3000000000, 0.4400000000, 0.7000000000", \
                        "0.4300000000, 0.0004000000, 0.8300000000", \
                        "0.5500000000, 0.6800000000, 0.9400000000");
                }
                timing_type : "removal_rising";
            }
        }
    }
}
