/* Project-written test input: one flop with an active-low clear and preset and both outputs, made-up numbers. */
library (case_set_reset_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, "pf");
  cell (case_dfsr) {
    area : 14;
    ff (IQ, IQ_N) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
      preset : "!SN";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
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
    pin (RN) {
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
    pin (QN) {
      direction : output;
      function : "IQ_N";
    }
  }
}
