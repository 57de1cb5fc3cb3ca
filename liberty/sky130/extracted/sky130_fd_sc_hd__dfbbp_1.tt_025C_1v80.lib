library ("garace_sky130_tt_025C_1v80") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* clock history: recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held at its far level for 1 ns and ending before the first measured edge (high on a flop's clock, low on a latch's GATE, which rests high before its closing edge); each cell group says which state set its largest entry */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
  /* constraint load: every output carries the first load of the cell's clock-to-output table while recovery and removal are searched, and each cell group gives that load */
  /* pulse loads: a pulse width is the largest over every load of the kit's clock-to-output index, carried by every output, from the constraint load up; each cell group gives those loads */
  /* transient step: 4 ps print step, 4 ps largest internal step */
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
  lu_table_template (garace_constraint_11_ad238578) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.037150, 0.064300, 0.091450, 0.118600, 0.147716, 0.154219, 0.228508, 0.309300, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_11_7806906a) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.041350, 0.072700, 0.135400, 0.211168, 0.286937, 0.300587, 0.302318, 0.317700, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_11x11_db7acb06) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_11x11_ae737508) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_11x12_8d1c6123) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.125000, 1.250000, 1.375000, 1.500000");
  }
  lu_table_template (garace_constraint_12x11_6ca902ba) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_7_754bdbc7) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.057700, 0.103059, 0.104873, 0.105400, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_8_9f4762bd) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.080500, 0.115750, 0.151000, 0.162776, 0.325500, 0.500000, 1.500000");
  }
  lu_table_template (garace_delay_7x7_500ecab4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
    index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
  }
  lu_table_template (garace_delay_8x7_87a99beb) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
    index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
  }
  lu_table_template (garace_delay_9x9_a5e7efd5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
    index_2 ("0.000500, 0.001319, 0.003479, 0.006328, 0.009178, 0.024210, 0.044037, 0.063864, 0.168467");
  }
  cell ("sky130_fd_sc_hd__dfbbp_1") {
    /* run: garace characterise --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfbbp_1 --jobs 3 --build build-sky130_fd_sc_hd__dfbbp_1 at e1ab3be with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* pulse loads: 0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467 pF on every output */
    /* CLK high pulse width at 0.104873 ns slew is the pulse floor */
    /* CLK high pulse width at 0.105400 ns slew is the pulse floor */
    /* CLK high pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK high pulse width at 1.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.325500 ns slew is the pulse floor */
    /* CLK low pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.228508 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.309300 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B recovery_rising: largest entry 0.234000 ns at [0.010000, 1.500000] set by one clock pulse during the assertion (the clock at rest gives 0.228000 ns); the pulse binds at 132 and the rest at 0 of 132 entries */
    /* RESET_B removal_rising: largest entry 0.099000 ns at [1.500000, 0.010000] set by the clock at rest (one clock pulse during the assertion gives 0.094000 ns); the pulse binds at 0 and the rest at 121 of 121 entries */
    /* SET_B low pulse width at 0.300587 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.302318 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.317700 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* SET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* SET_B recovery_rising: largest entry 0.347000 ns at [0.010000, 1.500000] set by both clock histories alike; the pulse binds at 130 and the rest at 0 of 132 entries */
    /* SET_B removal_rising: largest entry 0.262000 ns at [1.500000, 0.010000] set by the clock at rest (one clock pulse during the assertion gives 0.255000 ns); the pulse binds at 0 and the rest at 121 of 121 entries */
    area : 32.531200;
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
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&!RESET_B&SET_B";
      value : 0.07605484;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B&SET_B";
      value : 0.07858156;
    }
    leakage_power () {
      when : "!CLK&!D&!SET_B&Q&RESET_B";
      value : 0.07908568;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B&SET_B";
      value : 0.08035589;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B&SET_B";
      value : 0.08025352;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B&SET_B";
      value : 0.08373337;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B&SET_B";
      value : 0.08106520;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B&SET_B";
      value : 0.08903153;
    }
    cell_leakage_power : 0.08102020;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.001678;
      rise_capacitance : 0.001677;
      fall_capacitance : 0.001678;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_7_754bdbc7) {
          index_1 ("0.010000, 0.057700, 0.103059, 0.104873, 0.105400, 0.500000, 1.500000");
          values ("0.175667, 0.173667, 0.174240, 0.174788, 0.175667, 0.833333, 2.500000");
        }
        fall_constraint (garace_constraint_8_9f4762bd) {
          index_1 ("0.010000, 0.080500, 0.115750, 0.151000, 0.162776, 0.325500, 0.500000, 1.500000");
          values ("0.251667, 0.253667, 0.257667, 0.268667, 0.274293, 0.542500, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001429;
      rise_capacitance : 0.001429;
      fall_capacitance : 0.001428;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.001565;
      rise_capacitance : 0.001565;
      fall_capacitance : 0.001565;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_12x11_6ca902ba) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.069000, 0.111000, 0.127000, 0.140000, 0.160000, 0.176000, 0.189000, 0.199000, 0.215000, 0.226000, 0.234000", \
                  "0.046000, 0.088000, 0.104000, 0.117000, 0.138000, 0.153000, 0.166000, 0.177000, 0.192000, 0.203000, 0.211000", \
                  "0.026000, 0.068000, 0.084000, 0.097000, 0.118000, 0.133000, 0.146000, 0.156000, 0.172000, 0.183000, 0.190000", \
                  "0.011000, 0.053000, 0.069000, 0.082000, 0.102000, 0.118000, 0.130000, 0.141000, 0.156000, 0.167000, 0.174000", \
                  "-0.002000, 0.041000, 0.057000, 0.070000, 0.090000, 0.105000, 0.118000, 0.128000, 0.144000, 0.154000, 0.162000", \
                  "-0.020000, 0.022000, 0.038000, 0.051000, 0.071000, 0.086000, 0.099000, 0.109000, 0.124000, 0.135000, 0.142000", \
                  "-0.034000, 0.008000, 0.024000, 0.037000, 0.057000, 0.072000, 0.084000, 0.094000, 0.110000, 0.120000, 0.127000", \
                  "-0.045000, -0.003000, 0.013000, 0.026000, 0.046000, 0.061000, 0.073000, 0.083000, 0.098000, 0.108000, 0.115000", \
                  "-0.054000, -0.011000, 0.004000, 0.017000, 0.037000, 0.052000, 0.064000, 0.074000, 0.089000, 0.099000, 0.106000", \
                  "-0.066000, -0.023000, -0.008000, 0.005000, 0.024000, 0.039000, 0.051000, 0.061000, 0.076000, 0.085000, 0.092000", \
                  "-0.073000, -0.031000, -0.015000, -0.003000, 0.017000, 0.032000, 0.044000, 0.053000, 0.067000, 0.077000, 0.083000", \
                  "-0.077000, -0.035000, -0.019000, -0.007000, 0.013000, 0.027000, 0.039000, 0.049000, 0.063000, 0.072000, 0.078000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x11_db7acb06) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("-0.038000, -0.060000, -0.081000, -0.096000, -0.109000, -0.129000, -0.144000, -0.166000, -0.180000, -0.190000, -0.196000", \
                  "-0.017000, -0.039000, -0.059000, -0.075000, -0.088000, -0.107000, -0.122000, -0.144000, -0.159000, -0.168000, -0.174000", \
                  "0.002000, -0.021000, -0.041000, -0.057000, -0.069000, -0.089000, -0.104000, -0.125000, -0.140000, -0.149000, -0.156000", \
                  "0.016000, -0.007000, -0.027000, -0.043000, -0.055000, -0.075000, -0.089000, -0.111000, -0.125000, -0.135000, -0.141000", \
                  "0.027000, 0.004000, -0.016000, -0.031000, -0.044000, -0.063000, -0.078000, -0.099000, -0.113000, -0.123000, -0.129000", \
                  "0.044000, 0.022000, 0.002000, -0.014000, -0.026000, -0.046000, -0.060000, -0.081000, -0.095000, -0.105000, -0.110000", \
                  "0.057000, 0.035000, 0.015000, -0.001000, -0.013000, -0.032000, -0.047000, -0.068000, -0.082000, -0.091000, -0.097000", \
                  "0.076000, 0.053000, 0.034000, 0.018000, 0.006000, -0.013000, -0.028000, -0.049000, -0.062000, -0.071000, -0.077000", \
                  "0.088000, 0.065000, 0.045000, 0.030000, 0.018000, -0.001000, -0.016000, -0.037000, -0.050000, -0.059000, -0.064000", \
                  "0.095000, 0.073000, 0.053000, 0.038000, 0.025000, 0.006000, -0.008000, -0.029000, -0.043000, -0.051000, -0.057000", \
                  "0.099000, 0.077000, 0.057000, 0.042000, 0.030000, 0.011000, -0.004000, -0.025000, -0.038000, -0.047000, -0.052000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_11_ad238578) {
          index_1 ("0.010000, 0.037150, 0.064300, 0.091450, 0.118600, 0.147716, 0.154219, 0.228508, 0.309300, 0.500000, 1.500000");
          values ("0.197667, 0.200667, 0.206667, 0.217667, 0.232667, 0.253193, 0.258032, 0.380847, 0.515500, 0.833333, 2.500000");
        }
      }
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 0.003057;
      rise_capacitance : 0.003042;
      fall_capacitance : 0.003073;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_11x12_8d1c6123) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.125000, 1.250000, 1.375000, 1.500000");
          values ("0.011000, 0.032000, 0.050000, 0.081000, 0.105000, 0.125000, 0.166000, 0.207000, 0.233000, 0.265000, 0.304000, 0.347000", \
                  "-0.037000, -0.017000, 0.002000, 0.032000, 0.056000, 0.076000, 0.117000, 0.155000, 0.178000, 0.206000, 0.241000, 0.280000", \
                  "-0.056000, -0.035000, -0.017000, 0.014000, 0.037000, 0.058000, 0.098000, 0.136000, 0.158000, 0.184000, 0.217000, 0.255000", \
                  "-0.071000, -0.050000, -0.032000, -0.002000, 0.022000, 0.043000, 0.083000, 0.121000, 0.142000, 0.167000, 0.198000, 0.234000", \
                  "-0.095000, -0.074000, -0.056000, -0.025000, -0.002000, 0.019000, 0.059000, 0.097000, 0.117000, 0.141000, 0.168000, 0.202000", \
                  "-0.114000, -0.093000, -0.074000, -0.044000, -0.020000, 0.001000, 0.041000, 0.079000, 0.099000, 0.121000, 0.147000, 0.178000", \
                  "-0.129000, -0.108000, -0.090000, -0.059000, -0.035000, -0.015000, 0.026000, 0.064000, 0.084000, 0.105000, 0.130000, 0.159000", \
                  "-0.141000, -0.120000, -0.102000, -0.071000, -0.048000, -0.027000, 0.014000, 0.052000, 0.071000, 0.092000, 0.116000, 0.144000", \
                  "-0.160000, -0.139000, -0.121000, -0.090000, -0.067000, -0.046000, -0.005000, 0.033000, 0.053000, 0.073000, 0.096000, 0.122000", \
                  "-0.174000, -0.153000, -0.134000, -0.104000, -0.080000, -0.059000, -0.018000, 0.020000, 0.040000, 0.060000, 0.082000, 0.107000", \
                  "-0.183000, -0.162000, -0.144000, -0.113000, -0.089000, -0.068000, -0.026000, 0.012000, 0.031000, 0.052000, 0.073000, 0.097000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x11_ae737508) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.083000, 0.062000, 0.047000, 0.025000, 0.010000, -0.001000, -0.010000, -0.017000, -0.026000, -0.030000, -0.031000", \
                  "0.127000, 0.107000, 0.091000, 0.069000, 0.054000, 0.043000, 0.034000, 0.027000, 0.019000, 0.014000, 0.013000", \
                  "0.144000, 0.124000, 0.109000, 0.087000, 0.071000, 0.060000, 0.051000, 0.045000, 0.036000, 0.031000, 0.030000", \
                  "0.158000, 0.138000, 0.123000, 0.101000, 0.085000, 0.074000, 0.065000, 0.059000, 0.050000, 0.045000, 0.044000", \
                  "0.180000, 0.160000, 0.145000, 0.123000, 0.108000, 0.096000, 0.087000, 0.081000, 0.072000, 0.068000, 0.067000", \
                  "0.197000, 0.177000, 0.162000, 0.140000, 0.125000, 0.113000, 0.104000, 0.098000, 0.089000, 0.085000, 0.084000", \
                  "0.212000, 0.191000, 0.176000, 0.154000, 0.139000, 0.127000, 0.119000, 0.112000, 0.103000, 0.099000, 0.098000", \
                  "0.223000, 0.203000, 0.187000, 0.166000, 0.150000, 0.139000, 0.130000, 0.123000, 0.115000, 0.110000, 0.109000", \
                  "0.241000, 0.220000, 0.205000, 0.183000, 0.168000, 0.156000, 0.148000, 0.141000, 0.132000, 0.128000, 0.127000", \
                  "0.253000, 0.233000, 0.217000, 0.196000, 0.180000, 0.169000, 0.160000, 0.153000, 0.144000, 0.140000, 0.139000", \
                  "0.262000, 0.242000, 0.226000, 0.204000, 0.189000, 0.177000, 0.169000, 0.162000, 0.153000, 0.149000, 0.148000");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_11_7806906a) {
          index_1 ("0.010000, 0.041350, 0.072700, 0.135400, 0.211168, 0.286937, 0.300587, 0.302318, 0.317700, 0.500000, 1.500000");
          values ("0.225667, 0.243667, 0.269667, 0.330667, 0.406947, 0.487228, 0.500978, 0.503863, 0.529500, 0.833333, 2.500000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.168467;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.412967, 0.418895, 0.433990, 0.475447, 0.586393, 0.878583, 1.648513", \
                  "0.417737, 0.423671, 0.438762, 0.480215, 0.591152, 0.883342, 1.653262", \
                  "0.428876, 0.434803, 0.449897, 0.491354, 0.602285, 0.894475, 1.664395", \
                  "0.453870, 0.459800, 0.474891, 0.516351, 0.627277, 0.919467, 1.689387", \
                  "0.493751, 0.499681, 0.514771, 0.556232, 0.667162, 0.959352, 1.729272", \
                  "0.543895, 0.549832, 0.564927, 0.606378, 0.717308, 1.009488, 1.779408", \
                  "0.591730, 0.597660, 0.612750, 0.654200, 0.765130, 1.057310, 1.827230");
        }
        cell_fall (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.359517, 0.364087, 0.374257, 0.396247, 0.446507, 0.574107, 0.909587", \
                  "0.364256, 0.368836, 0.379006, 0.400996, 0.451246, 0.578856, 0.914366", \
                  "0.375128, 0.379707, 0.389867, 0.411857, 0.462118, 0.589717, 0.925298", \
                  "0.399168, 0.403768, 0.413918, 0.435918, 0.486168, 0.613788, 0.949468", \
                  "0.438706, 0.443306, 0.453446, 0.475446, 0.525706, 0.653316, 0.989126", \
                  "0.489749, 0.494339, 0.504489, 0.526479, 0.576739, 0.704349, 1.040239", \
                  "0.541880, 0.546480, 0.556640, 0.578630, 0.628890, 0.756500, 1.092400");
        }
        rise_transition (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.023790, 0.031368, 0.052343, 0.110947, 0.268300, 0.684000, 1.781050", \
                  "0.023759, 0.031432, 0.052350, 0.110936, 0.268290, 0.684000, 1.781050", \
                  "0.023757, 0.031422, 0.052354, 0.110934, 0.268290, 0.684000, 1.781050", \
                  "0.023793, 0.031383, 0.052332, 0.110951, 0.268300, 0.683990, 1.781040", \
                  "0.023799, 0.031363, 0.052329, 0.110952, 0.268290, 0.684000, 1.781050", \
                  "0.023799, 0.031369, 0.052350, 0.110940, 0.268290, 0.684000, 1.781040", \
                  "0.023820, 0.031410, 0.052370, 0.110940, 0.268290, 0.683990, 1.781050");
        }
        fall_transition (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.017460, 0.021050, 0.029760, 0.051930, 0.111870, 0.277320, 0.718950", \
                  "0.017470, 0.021060, 0.029770, 0.051900, 0.111870, 0.277320, 0.718940", \
                  "0.017460, 0.021060, 0.029770, 0.051900, 0.111870, 0.277320, 0.718950", \
                  "0.017490, 0.021200, 0.029760, 0.051880, 0.111880, 0.277320, 0.718950", \
                  "0.017530, 0.021200, 0.029840, 0.051890, 0.111880, 0.277320, 0.718950", \
                  "0.017390, 0.021090, 0.029780, 0.051890, 0.111870, 0.277330, 0.718940", \
                  "0.017450, 0.021130, 0.029820, 0.051930, 0.111860, 0.277320, 0.718950");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_8x7_87a99beb) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.270331, 0.274966, 0.285161, 0.307211, 0.357498, 0.485168, 0.821093", \
                  "0.275775, 0.280381, 0.290597, 0.312634, 0.362918, 0.490593, 0.826512", \
                  "0.288958, 0.293569, 0.303773, 0.325815, 0.376100, 0.503772, 0.839695", \
                  "0.320637, 0.325272, 0.335468, 0.357518, 0.407804, 0.535477, 0.871397", \
                  "0.392794, 0.397400, 0.407609, 0.429651, 0.479936, 0.607612, 0.943532", \
                  "0.524295, 0.528899, 0.539097, 0.561137, 0.611428, 0.739098, 1.075028", \
                  "0.640603, 0.645208, 0.655381, 0.677426, 0.727725, 0.855395, 1.191315", \
                  "0.738649, 0.743211, 0.753393, 0.775430, 0.825734, 0.953410, 1.289320");
        }
        fall_transition (garace_delay_8x7_87a99beb) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.017660, 0.021362, 0.029996, 0.051991, 0.111950, 0.277423, 0.719020", \
                  "0.017554, 0.021198, 0.029909, 0.052040, 0.111947, 0.277426, 0.719010", \
                  "0.017542, 0.021224, 0.029908, 0.052005, 0.111957, 0.277430, 0.719020", \
                  "0.017658, 0.021362, 0.029991, 0.052010, 0.111950, 0.277430, 0.719010", \
                  "0.017601, 0.021216, 0.029895, 0.052002, 0.111950, 0.277430, 0.719010", \
                  "0.017656, 0.021238, 0.029925, 0.052066, 0.111980, 0.277430, 0.719020", \
                  "0.017782, 0.021342, 0.030030, 0.052072, 0.112010, 0.277440, 0.719010", \
                  "0.017779, 0.021379, 0.030040, 0.052140, 0.112025, 0.277440, 0.719010");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (garace_delay_9x9_a5e7efd5) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.006328, 0.009178, 0.024210, 0.044037, 0.063864, 0.168467");
          values ("0.273266, 0.279239, 0.294235, 0.314708, 0.335557, 0.446333, 0.592443, 0.738453, 1.508393", \
                  "0.278880, 0.284861, 0.299861, 0.320324, 0.341173, 0.451962, 0.598072, 0.744082, 1.514022", \
                  "0.292346, 0.298324, 0.313325, 0.333785, 0.354634, 0.465425, 0.611525, 0.757545, 1.527475", \
                  "0.324357, 0.330328, 0.345328, 0.365797, 0.386648, 0.497427, 0.643527, 0.789547, 1.559477", \
                  "0.399872, 0.405847, 0.420854, 0.441328, 0.462183, 0.572962, 0.719062, 0.865062, 1.635002", \
                  "0.487411, 0.493384, 0.508395, 0.528859, 0.549705, 0.660455, 0.806545, 0.952555, 1.722495", \
                  "0.572103, 0.577999, 0.592848, 0.613178, 0.633958, 0.744588, 0.890648, 1.036658, 1.806598", \
                  "0.740785, 0.746505, 0.760775, 0.780665, 0.801175, 0.911355, 1.057285, 1.203245, 1.973135", \
                  "0.883280, 0.888930, 0.902760, 0.922260, 0.942530, 1.052290, 1.198070, 1.343970, 2.113800");
        }
        rise_transition (garace_delay_9x9_a5e7efd5) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.006328, 0.009178, 0.024210, 0.044037, 0.063864, 0.168467");
          values ("0.024373, 0.031881, 0.052668, 0.081561, 0.111077, 0.268254, 0.476050, 0.683960, 1.781050", \
                  "0.024282, 0.031845, 0.052663, 0.081574, 0.111092, 0.268260, 0.476040, 0.683960, 1.781050", \
                  "0.024306, 0.031865, 0.052703, 0.081576, 0.111075, 0.268260, 0.476050, 0.683960, 1.781040", \
                  "0.024268, 0.031847, 0.052662, 0.081564, 0.111081, 0.268260, 0.476050, 0.683960, 1.781050", \
                  "0.024274, 0.031853, 0.052658, 0.081560, 0.111071, 0.268260, 0.476050, 0.683950, 1.781050", \
                  "0.024336, 0.031897, 0.052670, 0.081574, 0.111070, 0.268260, 0.476050, 0.683960, 1.781050", \
                  "0.024585, 0.032099, 0.052800, 0.081650, 0.111110, 0.268260, 0.476050, 0.683960, 1.781050", \
                  "0.026391, 0.033675, 0.053684, 0.082080, 0.111380, 0.268330, 0.476070, 0.683960, 1.781050", \
                  "0.028162, 0.035330, 0.054610, 0.082560, 0.111660, 0.268410, 0.476090, 0.683970, 1.781050");
        }
      }
    }
    pin ("Q_N") {
      direction : output;
      function : "IQ_N";
      max_capacitance : 0.168467;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.302657, 0.312267, 0.333507, 0.380807, 0.494707, 0.787507, 1.557677", \
                  "0.307396, 0.317016, 0.338246, 0.385556, 0.499456, 0.792256, 1.562416", \
                  "0.318268, 0.327887, 0.349117, 0.396427, 0.510318, 0.803127, 1.573288", \
                  "0.342318, 0.351938, 0.373168, 0.420478, 0.534378, 0.827188, 1.597348", \
                  "0.381846, 0.391466, 0.412696, 0.460006, 0.573906, 0.866716, 1.636876", \
                  "0.432879, 0.442489, 0.463729, 0.511049, 0.624939, 0.917749, 1.687919", \
                  "0.485020, 0.494640, 0.515880, 0.563200, 0.677100, 0.969900, 1.740080");
        }
        cell_fall (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.342800, 0.352462, 0.371779, 0.407823, 0.474853, 0.613153, 0.950863", \
                  "0.347575, 0.357234, 0.376557, 0.412597, 0.479612, 0.617922, 0.955622", \
                  "0.358709, 0.368361, 0.387689, 0.423729, 0.490745, 0.629045, 0.966745", \
                  "0.383696, 0.393350, 0.412688, 0.448725, 0.515737, 0.654047, 0.991737", \
                  "0.423577, 0.433234, 0.452562, 0.488605, 0.555622, 0.693922, 1.031622", \
                  "0.473732, 0.483385, 0.502717, 0.538758, 0.605778, 0.744068, 1.081768", \
                  "0.521560, 0.531210, 0.550540, 0.586590, 0.653600, 0.791890, 1.129580");
        }
        rise_transition (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.031780, 0.040450, 0.061840, 0.118280, 0.271280, 0.684690, 1.781630", \
                  "0.031830, 0.040410, 0.061850, 0.118290, 0.271280, 0.684690, 1.781630", \
                  "0.031750, 0.040410, 0.061850, 0.118290, 0.271280, 0.684700, 1.781630", \
                  "0.031770, 0.040450, 0.061870, 0.118290, 0.271280, 0.684700, 1.781630", \
                  "0.031800, 0.040440, 0.061870, 0.118290, 0.271280, 0.684700, 1.781630", \
                  "0.031800, 0.040470, 0.061860, 0.118300, 0.271280, 0.684690, 1.781630", \
                  "0.031790, 0.040430, 0.061920, 0.118330, 0.271300, 0.684690, 1.781630");
        }
        fall_transition (garace_delay_7x7_500ecab4) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.034151, 0.039981, 0.052304, 0.078829, 0.137680, 0.290930, 0.721820", \
                  "0.034143, 0.040011, 0.052309, 0.078812, 0.137690, 0.290930, 0.721820", \
                  "0.034141, 0.039988, 0.052304, 0.078817, 0.137680, 0.290920, 0.721830", \
                  "0.034183, 0.040023, 0.052347, 0.078834, 0.137680, 0.290930, 0.721830", \
                  "0.034196, 0.040024, 0.052348, 0.078829, 0.137680, 0.290940, 0.721820", \
                  "0.034155, 0.040007, 0.052329, 0.078830, 0.137690, 0.290930, 0.721820", \
                  "0.034160, 0.040010, 0.052320, 0.078830, 0.137690, 0.290930, 0.721820");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (garace_delay_8x7_87a99beb) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.213049, 0.222671, 0.244209, 0.292278, 0.409149, 0.703936, 1.474173", \
                  "0.218480, 0.228094, 0.249634, 0.297699, 0.414574, 0.709361, 1.479602", \
                  "0.231661, 0.241275, 0.262814, 0.310880, 0.427753, 0.722544, 1.492785", \
                  "0.263358, 0.272978, 0.294515, 0.342583, 0.459454, 0.754244, 1.524487", \
                  "0.335519, 0.345104, 0.366647, 0.414706, 0.531570, 0.826402, 1.596662", \
                  "0.466675, 0.476467, 0.498094, 0.546236, 0.663130, 0.957787, 1.728098", \
                  "0.582684, 0.592570, 0.614327, 0.662616, 0.779575, 1.074208, 1.844575", \
                  "0.680374, 0.690366, 0.712276, 0.760728, 0.877772, 1.172362, 1.942780");
        }
        rise_transition (garace_delay_8x7_87a99beb) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.009178, 0.024210, 0.063864, 0.168467");
          values ("0.031983, 0.040783, 0.062637, 0.120533, 0.276176, 0.688283, 1.781540", \
                  "0.031971, 0.040776, 0.062648, 0.120527, 0.276179, 0.688286, 1.781540", \
                  "0.031969, 0.040805, 0.062625, 0.120536, 0.276183, 0.688282, 1.781540", \
                  "0.031979, 0.040781, 0.062638, 0.120532, 0.276176, 0.688283, 1.781540", \
                  "0.032046, 0.040826, 0.062655, 0.120545, 0.276188, 0.688275, 1.781540", \
                  "0.032449, 0.041250, 0.063007, 0.120853, 0.276298, 0.688240, 1.781540", \
                  "0.032997, 0.041823, 0.063519, 0.121285, 0.276462, 0.688226, 1.781530", \
                  "0.033692, 0.042369, 0.064027, 0.121690, 0.276670, 0.688222, 1.781540");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_9x9_a5e7efd5) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.006328, 0.009178, 0.024210, 0.044037, 0.063864, 0.168467");
          values ("0.200658, 0.211152, 0.231109, 0.251296, 0.268866, 0.335233, 0.402983, 0.467273, 0.803123", \
                  "0.206280, 0.216772, 0.236711, 0.256918, 0.274489, 0.340872, 0.408622, 0.472912, 0.808752", \
                  "0.219744, 0.230258, 0.250165, 0.270370, 0.287950, 0.354325, 0.422075, 0.486365, 0.822205", \
                  "0.251770, 0.262255, 0.282167, 0.302373, 0.319933, 0.386297, 0.454047, 0.518357, 0.854197", \
                  "0.327311, 0.337789, 0.357630, 0.377838, 0.395372, 0.461692, 0.529452, 0.593762, 0.929642", \
                  "0.414797, 0.425273, 0.444781, 0.465252, 0.482795, 0.549055, 0.616815, 0.681135, 1.017055", \
                  "0.496607, 0.507905, 0.528039, 0.549458, 0.567398, 0.633928, 0.701688, 0.765998, 1.101918", \
                  "0.655654, 0.668027, 0.691415, 0.716435, 0.736965, 0.806965, 0.875175, 0.939555, 1.275355", \
                  "0.789713, 0.802094, 0.829190, 0.857350, 0.880310, 0.953630, 1.022360, 1.086850, 1.422750");
        }
        fall_transition (garace_delay_9x9_a5e7efd5) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001319, 0.003479, 0.006328, 0.009178, 0.024210, 0.044037, 0.063864, 0.168467");
          values ("0.037925, 0.043952, 0.056524, 0.070957, 0.082702, 0.133720, 0.204440, 0.282290, 0.718670", \
                  "0.037940, 0.043943, 0.056479, 0.070927, 0.082691, 0.133720, 0.204450, 0.282290, 0.718680", \
                  "0.037938, 0.043973, 0.056486, 0.070929, 0.082706, 0.133710, 0.204440, 0.282290, 0.718680", \
                  "0.037915, 0.043922, 0.056488, 0.070962, 0.082697, 0.133710, 0.204440, 0.282290, 0.718680", \
                  "0.037820, 0.043835, 0.056454, 0.070968, 0.082720, 0.133690, 0.204410, 0.282270, 0.718670", \
                  "0.038431, 0.044312, 0.056777, 0.071188, 0.082900, 0.133670, 0.204370, 0.282250, 0.718670", \
                  "0.043263, 0.049093, 0.060944, 0.074460, 0.085380, 0.134300, 0.204500, 0.282290, 0.718670", \
                  "0.053850, 0.060540, 0.073810, 0.087760, 0.097540, 0.140080, 0.206620, 0.283340, 0.718720", \
                  "0.062800, 0.070290, 0.085020, 0.099730, 0.108670, 0.145730, 0.208890, 0.284710, 0.719020");
        }
      }
    }
  }
}
