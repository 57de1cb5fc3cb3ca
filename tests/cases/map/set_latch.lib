/* Project-written test input: one latch open while GATE is high, with an active-low preset, made-up numbers. */
library (case_set_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, "pf");
  cell (case_dls) {
    area : 12;
    latch (IQ, IQ_N) {
      enable : "GATE";
      data_in : "D";
      preset : "!SET_B";
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
