library ("quoted_lib") {
    define(def_sim_opt,library,string);
    technology("cmos");
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    /* a comment
       over two lines */
    cell ("quoted_cell") {
        pin ("Q") {
            direction : "output";
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("1.0000000000, 2.0000000000", \
                        "3.0000000000, 4.0000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
