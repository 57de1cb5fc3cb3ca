/* Project-written test input in the format of a per-cell sample: made-up linear tables for the
   timed-path checks of the latch, no characterised value. GATE to Q: cell_rise 0.25 + 0.1 s + 10 c,
   cell_fall 0.27 + 0.1 s + 5 c, rise_transition 0.03 + 0.05 s + 5 c, fall_transition 0.028 + 0.05 s
   + 4 c. D to Q: cell_rise 0.3 + 0.05 s + 12 c, cell_fall 0.2 + 0.08 s + 6 c, rise_transition 0.04
   + 0.02 s + 5 c, fall_transition 0.025 + 0.02 s + 4 c. RESET_B to Q (clear): cell_rise 0.09 + 0.1 s
   + 8 c, cell_fall 0.15 + 0.1 s + 6 c, rise_transition 0.03 + 0.02 s + 5 c, fall_transition 0.02 +
   0.02 s + 4 c. Recovery on RESET_B: -0.05 + 0.04 r + 0.1 c over the GATE slew r and the RESET_B
   slew c; removal 0.2 + 0.03 r + 0.05 c. GATE has a high pulse width only. */
library ("garace_sky130_tt_025C_1v80") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* bisection resolution: 1 ps */
  /* netlist: extracted */
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.000000, "pf");
  input_threshold_pct_rise : 50.000000;
  input_threshold_pct_fall : 50.000000;
  output_threshold_pct_rise : 50.000000;
  output_threshold_pct_fall : 50.000000;
  slew_lower_threshold_pct_rise : 20.000000;
  slew_lower_threshold_pct_fall : 20.000000;
  slew_upper_threshold_pct_rise : 80.000000;
  slew_upper_threshold_pct_fall : 80.000000;
  slew_derate_from_library : 1.000000;
  nom_process : 1.000000;
  nom_voltage : 1.800000;
  nom_temperature : 25.000000;
  operating_conditions ("tt_025C_1v80") {
    process : 1.000000;
    voltage : 1.800000;
    temperature : 25.000000;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VGND", 0.000000);
  voltage_map ("VNB", 0.000000);
  voltage_map ("VPB", 1.800000);
  voltage_map ("VPWR", 1.800000);
  lu_table_template (case_constraint_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.020000, 0.400000, 0.800000");
  }
  lu_table_template (case_constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.020000, 0.400000");
    index_2 ("0.020000, 0.400000");
  }
  lu_table_template (case_delay_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.100000, 0.400000, 0.800000");
    index_2 ("0.001000, 0.005000");
  }
  lu_table_template (case_data_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.020000, 0.200000, 0.500000, 1.000000");
    index_2 ("0.001000, 0.005000");
  }
  lu_table_template (case_asynchronous_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.400000");
    index_2 ("0.000000, 0.005000");
  }
  cell ("sky130_fd_sc_hd__dlrtp_1") {
    area : 16.265600;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.001700;
      rise_capacitance : 0.001700;
      fall_capacitance : 0.001700;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (case_constraint_3) {
          values ("0.130000, 0.140000, 0.300000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002500;
      rise_capacitance : 0.003000;
      fall_capacitance : 0.002000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002500;
      rise_capacitance : 0.003000;
      fall_capacitance : 0.002000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (case_constraint_2x2) {
          values ("-0.047200, -0.009200", \
                  "-0.032000, 0.006000");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (case_constraint_2x2) {
          values ("0.201600, 0.220600", \
                  "0.213000, 0.232000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (case_constraint_3) {
          values ("0.260000, 0.300000, 0.550000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.005000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (case_delay_4x2) {
          values ("0.261000, 0.301000", \
                  "0.270000, 0.310000", \
                  "0.300000, 0.340000", \
                  "0.340000, 0.380000");
        }
        cell_fall (case_delay_4x2) {
          values ("0.276000, 0.296000", \
                  "0.285000, 0.305000", \
                  "0.315000, 0.335000", \
                  "0.355000, 0.375000");
        }
        rise_transition (case_delay_4x2) {
          values ("0.035500, 0.055500", \
                  "0.040000, 0.060000", \
                  "0.055000, 0.075000", \
                  "0.075000, 0.095000");
        }
        fall_transition (case_delay_4x2) {
          values ("0.032500, 0.048500", \
                  "0.037000, 0.053000", \
                  "0.052000, 0.068000", \
                  "0.072000, 0.088000");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_data_4x2) {
          values ("0.313000, 0.361000", \
                  "0.322000, 0.370000", \
                  "0.337000, 0.385000", \
                  "0.362000, 0.410000");
        }
        cell_fall (case_data_4x2) {
          values ("0.207600, 0.231600", \
                  "0.222000, 0.246000", \
                  "0.246000, 0.270000", \
                  "0.286000, 0.310000");
        }
        rise_transition (case_data_4x2) {
          values ("0.045400, 0.065400", \
                  "0.049000, 0.069000", \
                  "0.055000, 0.075000", \
                  "0.065000, 0.085000");
        }
        fall_transition (case_data_4x2) {
          values ("0.029400, 0.045400", \
                  "0.033000, 0.049000", \
                  "0.039000, 0.055000", \
                  "0.049000, 0.065000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_rise (case_asynchronous_2x2) {
          values ("0.091000, 0.131000", \
                  "0.130000, 0.170000");
        }
        cell_fall (case_asynchronous_2x2) {
          values ("0.151000, 0.181000", \
                  "0.190000, 0.220000");
        }
        rise_transition (case_asynchronous_2x2) {
          values ("0.030200, 0.055200", \
                  "0.038000, 0.063000");
        }
        fall_transition (case_asynchronous_2x2) {
          values ("0.020200, 0.040200", \
                  "0.028000, 0.048000");
        }
      }
    }
  }
}
