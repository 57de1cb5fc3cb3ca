/* Project-written test input: a reset flop with made-up tables for the timed-path arithmetic,
   the clock-to-Q chain's and the reset chain's. */
library (case_chain) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.5;
  nom_temperature : 25;
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 0.8");
    index_2 ("0.001, 0.005, 0.02");
  }
  lu_table_template (case_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.4");
    index_2 ("0.02, 0.4");
  }
  lu_table_template (case_pulse) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.4, 0.8");
  }
  lu_table_template (case_clear) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.0, 0.01");
  }
  cell (case_dfr) {
    area : 10;
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (case_pulse) {
          values ("0.30, 0.34, 0.38");
        }
        fall_constraint (case_pulse) {
          values ("0.40, 0.44, 0.52");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.003;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
        fall_constraint (case_constraint) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (case_constraint) {
          values ("0.10, 0.12", "0.14, 0.16");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (case_delay) {
          values ("0.200, 0.230, 0.320", \
                  "0.220, 0.250, 0.340", \
                  "0.280, 0.310, 0.400", \
                  "0.360, 0.390, 0.480");
        }
        cell_fall (case_delay) {
          values ("0.180, 0.200, 0.270", \
                  "0.200, 0.220, 0.290", \
                  "0.250, 0.270, 0.340", \
                  "0.320, 0.340, 0.410");
        }
        rise_transition (case_delay) {
          values ("0.020, 0.050, 0.150", \
                  "0.030, 0.060, 0.160", \
                  "0.050, 0.080, 0.180", \
                  "0.070, 0.100, 0.200");
        }
        fall_transition (case_delay) {
          values ("0.020, 0.040, 0.120", \
                  "0.030, 0.050, 0.130", \
                  "0.050, 0.070, 0.150", \
                  "0.070, 0.090, 0.170");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (case_clear) {
          values ("0.150, 0.170", \
                  "0.160, 0.180");
        }
        fall_transition (case_clear) {
          values ("0.020, 0.030", \
                  "0.030, 0.040");
        }
      }
    }
  }
}
