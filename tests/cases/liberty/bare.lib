library (bare_lib) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  slew_upper_threshold_pct_rise : 80;
  cell (bare_cell) {
    area : 54.432;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        when : D & !Q;
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "1, 2, \
            3, 4" \
          );
        }
      }
    }
  }
}
