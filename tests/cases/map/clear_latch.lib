/* Project-written test input: one latch with an active-low clear, quoted as the written libraries are, made-up numbers. */
library ("case_clear_latch") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, "pf");
  cell ("case_dlr") {
    area : 12;
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
