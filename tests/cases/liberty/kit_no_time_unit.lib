library (repeated_lib) {
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (repeated) {
    area : 10;
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        when : "D";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.1, 0.2");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.3, 0.4");
          index_2 ("0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (CONSTRAINT_2x2) {
          index_1 ("0.5, 0.6");
        }
      }
    }
  }
}
