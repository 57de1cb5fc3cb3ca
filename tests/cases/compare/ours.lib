library ("garace_case") {
  time_unit : "1ns";
  lu_table_template (constraint_4x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.010000, 0.500000, 0.900000, 1.500000");
    index_2 ("0.010000, 0.500000, 1.500000");
  }
  lu_table_template (constraint_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.500000, 1.500000");
  }
  cell ("flop") {
    area : 25.024000;
    pin ("RESET_B") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x3) {
          index_1 ("0.010000, 0.500000, 0.900000, 1.500000");
          index_2 ("0.010000, 0.500000, 1.500000");
          values ("0.123400, 0.052000, -0.029000", \
                  "0.245000, 0.183000, 0.106000", \
                  "0.300000, 0.240000, 0.170000", \
                  "0.410000, 0.325000, 0.266000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x3) {
          values ("0.295000, 0.438000, 0.547000", \
                  "0.446000, 0.006000, 0.672000", \
                  "0.500000, 0.300000, 0.750000", \
                  "0.708000, 0.825000, 0.943000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (constraint_3) {
          values ("0.280000, 0.830000, 2.500000");
        }
      }
    }
  }
}
