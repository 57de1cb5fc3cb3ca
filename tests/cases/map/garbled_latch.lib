/* Project-written test input: a latch library cut off inside its latch group. */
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
      data_i
