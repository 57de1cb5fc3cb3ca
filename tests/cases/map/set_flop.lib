/* Project-written test input: one flop with an active-low preset, made-up numbers. */
library (case_set_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, "pf");
  cell (case_dfs) {
    area : 11;
    ff (IQ, IQ_N) {
      clocked_on : "CK";
      next_state : "D";
      preset : "!SN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
