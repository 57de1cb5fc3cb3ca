library ("garace_sky130_tt_025C_1v80") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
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
  lu_table_template (garace_constraint_13x9_1d23db43) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_15x16_6816bb81) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.438750, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.316250, 0.377500, 0.438750, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.125000, 1.250000, 1.375000, 1.500000");
  }
  lu_table_template (garace_constraint_6_a7e26bed) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.043300, 0.059950, 0.076600, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_9_507181da) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.237368, 0.245705, 0.368684, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_9_5996fa7a) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.060700, 0.086050, 0.111400, 0.133285, 0.139946, 0.316642, 0.500000, 1.500000");
  }
  lu_table_template (garace_delay_11x11_b92dc597) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
    index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
  }
  lu_table_template (garace_delay_12x9_609faa72) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.181529, 1.287686, 1.393843, 1.500000");
    index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    /* run: garace characterise --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfrtp_1 --jobs 2 at a2296d0 with ngspice-45 */
    /* CLK high pulse width at 0.5 ns slew is the pulse floor */
    /* CLK high pulse width at 1.5 ns slew is the pulse floor */
    /* CLK low pulse width at 0.31664244604349423 ns slew is the pulse floor */
    /* CLK low pulse width at 0.5 ns slew is the pulse floor */
    /* CLK low pulse width at 1.5 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.2457052631587179 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.36868421052668066 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.5 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.5 ns slew is the pulse floor */
    area : 25.024000;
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
    }
    leakage_power () {
      when : "!CLK&!D&!Q&!RESET_B";
      value : 0.05986332;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 0.05987826;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 0.06145456;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 0.06646032;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 0.05608926;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 0.06457338;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 0.07254108;
    }
    cell_leakage_power : 0.06298003;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.001672;
      rise_capacitance : 0.001675;
      fall_capacitance : 0.001669;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_6_a7e26bed) {
          index_1 ("0.010000, 0.043300, 0.059950, 0.076600, 0.500000, 1.500000");
          values ("0.127667, 0.125667, 0.126667, 0.130667, 0.833333, 2.500000");
        }
        fall_constraint (garace_constraint_9_5996fa7a) {
          index_1 ("0.010000, 0.060700, 0.086050, 0.111400, 0.133285, 0.139946, 0.316642, 0.500000, 1.500000");
          values ("0.185667, 0.193667, 0.202667, 0.215667, 0.229141, 0.234243, 0.527737, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001605;
      rise_capacitance : 0.001611;
      fall_capacitance : 0.001600;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002964;
      rise_capacitance : 0.002956;
      fall_capacitance : 0.002972;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_15x16_6816bb81) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.438750, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.316250, 0.377500, 0.438750, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.125000, 1.250000, 1.375000, 1.500000");
          values ("-0.156000, -0.142000, -0.129000, -0.098000, -0.079000, -0.060000, -0.040000, -0.021000, 0.020000, 0.062000, 0.103000, 0.145000, 0.187000, 0.229000, 0.271000, 0.313000", \
                  "-0.182000, -0.168000, -0.155000, -0.125000, -0.107000, -0.088000, -0.070000, -0.051000, -0.011000, 0.029000, 0.069000, 0.109000, 0.150000, 0.190000, 0.230000, 0.271000", \
                  "-0.206000, -0.192000, -0.179000, -0.149000, -0.133000, -0.115000, -0.096000, -0.078000, -0.040000, -0.002000, 0.037000, 0.076000, 0.115000, 0.154000, 0.193000, 0.232000", \
                  "-0.225000, -0.211000, -0.199000, -0.170000, -0.153000, -0.136000, -0.118000, -0.100000, -0.063000, -0.026000, 0.012000, 0.050000, 0.088000, 0.125000, 0.164000, 0.202000", \
                  "-0.241000, -0.227000, -0.214000, -0.186000, -0.170000, -0.153000, -0.136000, -0.118000, -0.082000, -0.045000, -0.009000, 0.029000, 0.066000, 0.103000, 0.140000, 0.177000", \
                  "-0.255000, -0.240000, -0.228000, -0.200000, -0.184000, -0.167000, -0.150000, -0.133000, -0.098000, -0.061000, -0.025000, 0.011000, 0.048000, 0.085000, 0.121000, 0.158000", \
                  "-0.266000, -0.252000, -0.239000, -0.211000, -0.196000, -0.180000, -0.163000, -0.146000, -0.111000, -0.075000, -0.039000, -0.003000, 0.033000, 0.069000, 0.105000, 0.141000", \
                  "-0.277000, -0.263000, -0.250000, -0.222000, -0.207000, -0.191000, -0.174000, -0.158000, -0.123000, -0.088000, -0.053000, -0.017000, 0.018000, 0.054000, 0.090000, 0.125000", \
                  "-0.286000, -0.272000, -0.259000, -0.231000, -0.217000, -0.201000, -0.184000, -0.168000, -0.133000, -0.099000, -0.064000, -0.029000, 0.007000, 0.042000, 0.077000, 0.112000", \
                  "-0.302000, -0.288000, -0.275000, -0.248000, -0.233000, -0.218000, -0.202000, -0.185000, -0.152000, -0.118000, -0.083000, -0.049000, -0.015000, 0.020000, 0.055000, 0.089000", \
                  "-0.315000, -0.301000, -0.288000, -0.261000, -0.247000, -0.232000, -0.216000, -0.200000, -0.167000, -0.133000, -0.100000, -0.066000, -0.032000, 0.002000, 0.036000, 0.070000", \
                  "-0.326000, -0.312000, -0.300000, -0.273000, -0.259000, -0.244000, -0.228000, -0.212000, -0.180000, -0.147000, -0.113000, -0.080000, -0.046000, -0.013000, 0.021000, 0.055000", \
                  "-0.336000, -0.322000, -0.309000, -0.282000, -0.269000, -0.254000, -0.238000, -0.222000, -0.190000, -0.157000, -0.125000, -0.092000, -0.058000, -0.025000, 0.008000, 0.041000", \
                  "-0.351000, -0.337000, -0.324000, -0.297000, -0.284000, -0.270000, -0.254000, -0.239000, -0.207000, -0.175000, -0.143000, -0.110000, -0.078000, -0.045000, -0.012000, 0.021000", \
                  "-0.362000, -0.348000, -0.335000, -0.308000, -0.295000, -0.281000, -0.266000, -0.251000, -0.219000, -0.188000, -0.156000, -0.124000, -0.092000, -0.059000, -0.027000, 0.005000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_13x9_1d23db43) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.244000, 0.252000, 0.269000, 0.310000, 0.395000, 0.473000, 0.543000, 0.608000, 0.669000", \
                  "0.266000, 0.274000, 0.291000, 0.332000, 0.417000, 0.495000, 0.565000, 0.630000, 0.691000", \
                  "0.287000, 0.295000, 0.312000, 0.353000, 0.437000, 0.514000, 0.584000, 0.649000, 0.709000", \
                  "0.303000, 0.311000, 0.329000, 0.369000, 0.454000, 0.530000, 0.600000, 0.664000, 0.725000", \
                  "0.317000, 0.325000, 0.342000, 0.383000, 0.467000, 0.544000, 0.613000, 0.677000, 0.737000", \
                  "0.339000, 0.347000, 0.365000, 0.405000, 0.489000, 0.565000, 0.633000, 0.697000, 0.757000", \
                  "0.357000, 0.365000, 0.382000, 0.423000, 0.505000, 0.581000, 0.649000, 0.713000, 0.773000", \
                  "0.371000, 0.379000, 0.396000, 0.437000, 0.519000, 0.594000, 0.663000, 0.726000, 0.785000", \
                  "0.383000, 0.391000, 0.408000, 0.449000, 0.531000, 0.606000, 0.674000, 0.737000, 0.796000", \
                  "0.393000, 0.401000, 0.419000, 0.459000, 0.540000, 0.615000, 0.683000, 0.745000, 0.805000", \
                  "0.402000, 0.410000, 0.427000, 0.467000, 0.548000, 0.623000, 0.690000, 0.753000, 0.812000", \
                  "0.416000, 0.424000, 0.441000, 0.481000, 0.561000, 0.635000, 0.702000, 0.765000, 0.823000", \
                  "0.427000, 0.435000, 0.452000, 0.491000, 0.571000, 0.644000, 0.711000, 0.773000, 0.831000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_9_507181da) {
          index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.237368, 0.245705, 0.368684, 0.500000, 1.500000");
          values ("0.256667, 0.274667, 0.296667, 0.344667, 0.403614, 0.409509, 0.614474, 0.833333, 2.500000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.174876;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_12x9_609faa72) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.181529, 1.287686, 1.393843, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.246993, 0.251600, 0.255966, 0.266454, 0.276071, 0.322111, 0.437507, 0.740447, 1.542793", \
                  "0.251642, 0.256339, 0.260625, 0.271123, 0.280760, 0.326820, 0.442196, 0.745136, 1.547542", \
                  "0.263025, 0.267632, 0.271998, 0.282485, 0.292113, 0.338142, 0.453539, 0.756479, 1.558905", \
                  "0.287647, 0.292273, 0.296589, 0.307087, 0.316704, 0.362794, 0.478161, 0.781101, 1.583537", \
                  "0.328052, 0.332748, 0.337034, 0.347532, 0.357169, 0.403229, 0.518606, 0.821546, 1.623942", \
                  "0.358165, 0.362761, 0.367118, 0.377605, 0.387203, 0.433262, 0.548669, 0.851609, 1.654015", \
                  "0.379718, 0.384425, 0.388711, 0.399209, 0.408846, 0.454906, 0.570282, 0.873222, 1.675588", \
                  "0.412494, 0.417101, 0.421467, 0.431964, 0.441582, 0.487621, 0.603018, 0.905958, 1.708374", \
                  "0.418196, 0.422902, 0.427188, 0.437686, 0.447323, 0.493393, 0.608760, 0.911700, 1.714146", \
                  "0.423297, 0.427893, 0.432250, 0.442737, 0.452355, 0.498434, 0.613801, 0.916751, 1.719117", \
                  "0.427689, 0.432305, 0.436661, 0.447159, 0.456756, 0.502816, 0.618213, 0.921153, 1.723589", \
                  "0.431490, 0.436196, 0.440483, 0.450980, 0.460618, 0.506667, 0.622054, 0.924994, 1.727460");
        }
        cell_fall (garace_delay_12x9_609faa72) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.181529, 1.287686, 1.393843, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.272377, 0.276421, 0.280096, 0.288557, 0.295818, 0.325467, 0.384353, 0.519523, 0.869307", \
                  "0.277098, 0.281193, 0.284997, 0.293418, 0.300570, 0.330229, 0.389124, 0.524294, 0.874078", \
                  "0.288588, 0.292613, 0.296297, 0.304748, 0.312009, 0.341669, 0.400544, 0.535714, 0.885598", \
                  "0.313198, 0.317463, 0.321028, 0.329529, 0.336800, 0.366409, 0.425274, 0.560524, 0.910408", \
                  "0.352506, 0.356570, 0.360425, 0.368786, 0.375967, 0.405637, 0.464562, 0.599742, 0.949826", \
                  "0.381593, 0.385877, 0.389562, 0.397893, 0.405124, 0.434843, 0.493668, 0.628949, 0.979033", \
                  "0.402499, 0.406484, 0.410168, 0.418599, 0.425831, 0.455550, 0.514375, 0.649655, 0.999839", \
                  "0.432900, 0.437084, 0.440769, 0.449300, 0.456431, 0.486050, 0.544976, 0.680156, 1.030340", \
                  "0.438150, 0.442334, 0.445919, 0.454450, 0.461681, 0.491400, 0.550226, 0.685406, 1.035590", \
                  "0.442800, 0.446684, 0.450569, 0.458900, 0.466131, 0.495851, 0.554776, 0.689956, 1.040140", \
                  "0.446450, 0.450634, 0.454419, 0.462850, 0.469981, 0.499701, 0.558526, 0.693806, 1.043990", \
                  "0.449800, 0.453985, 0.457569, 0.466100, 0.473331, 0.502951, 0.561876, 0.697056, 1.047240");
        }
        rise_transition (garace_delay_12x9_609faa72) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.181529, 1.287686, 1.393843, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.029960, 0.034460, 0.038410, 0.048520, 0.059310, 0.116370, 0.275730, 0.705840, 1.848900", \
                  "0.030400, 0.034140, 0.038480, 0.048790, 0.059130, 0.116320, 0.275770, 0.705820, 1.849000", \
                  "0.029930, 0.034460, 0.038430, 0.048520, 0.059320, 0.116370, 0.275720, 0.705840, 1.848900", \
                  "0.030650, 0.034390, 0.038010, 0.048940, 0.059010, 0.116230, 0.275780, 0.705830, 1.848900", \
                  "0.030490, 0.034080, 0.038430, 0.048850, 0.059080, 0.116320, 0.275770, 0.705820, 1.849000", \
                  "0.030460, 0.034320, 0.037930, 0.048500, 0.059270, 0.116380, 0.275720, 0.705850, 1.848900", \
                  "0.030320, 0.034230, 0.038550, 0.048740, 0.059190, 0.116330, 0.275750, 0.705840, 1.849000", \
                  "0.029990, 0.034480, 0.038420, 0.048550, 0.059330, 0.116380, 0.275730, 0.705840, 1.848900", \
                  "0.030500, 0.034090, 0.038450, 0.048870, 0.059100, 0.116340, 0.275780, 0.705820, 1.848900", \
                  "0.030590, 0.034390, 0.037960, 0.048910, 0.059150, 0.116280, 0.275770, 0.705840, 1.849000", \
                  "0.029770, 0.034490, 0.038530, 0.048520, 0.058920, 0.116390, 0.275720, 0.705830, 1.848900", \
                  "0.030180, 0.034330, 0.038610, 0.048670, 0.059260, 0.116360, 0.275760, 0.705830, 1.849000");
        }
        fall_transition (garace_delay_12x9_609faa72) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.181529, 1.287686, 1.393843, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.027590, 0.030000, 0.031900, 0.037670, 0.042220, 0.065930, 0.125140, 0.290100, 0.747200", \
                  "0.027620, 0.029470, 0.032390, 0.037480, 0.042550, 0.065820, 0.125110, 0.290100, 0.747200", \
                  "0.027670, 0.029950, 0.031920, 0.037690, 0.042240, 0.065920, 0.125130, 0.290000, 0.747200", \
                  "0.027050, 0.030280, 0.032000, 0.037220, 0.042250, 0.065780, 0.125090, 0.290000, 0.747300", \
                  "0.027780, 0.029290, 0.032390, 0.037610, 0.042560, 0.065830, 0.125100, 0.290100, 0.747200", \
                  "0.026800, 0.029900, 0.031800, 0.037300, 0.042300, 0.065900, 0.125200, 0.290100, 0.747300", \
                  "0.027800, 0.029900, 0.032100, 0.037700, 0.042400, 0.065900, 0.125000, 0.290100, 0.747200", \
                  "0.027300, 0.030000, 0.032300, 0.037300, 0.042500, 0.065800, 0.125100, 0.290100, 0.747200", \
                  "0.027000, 0.030200, 0.031700, 0.037500, 0.042200, 0.065900, 0.125200, 0.290100, 0.747300", \
                  "0.027900, 0.029600, 0.032300, 0.037800, 0.042500, 0.065800, 0.125100, 0.290000, 0.747200", \
                  "0.027600, 0.029600, 0.032400, 0.037400, 0.042600, 0.065800, 0.125100, 0.290100, 0.747200", \
                  "0.027100, 0.030100, 0.032300, 0.037300, 0.042400, 0.065800, 0.125000, 0.290100, 0.747300");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_11x11_b92dc597) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.137263, 0.139470, 0.141616, 0.145489, 0.161909, 0.178738, 0.193188, 0.251681, 0.319349, 0.388219, 0.738073", \
                  "0.143662, 0.145839, 0.147855, 0.151728, 0.168148, 0.185057, 0.199407, 0.257960, 0.325628, 0.394498, 0.744322", \
                  "0.157345, 0.159652, 0.161648, 0.165451, 0.181910, 0.198800, 0.213160, 0.271713, 0.339399, 0.408261, 0.758085", \
                  "0.189687, 0.191843, 0.193939, 0.197902, 0.214192, 0.231041, 0.245441, 0.303975, 0.371871, 0.440573, 0.790317", \
                  "0.265412, 0.267648, 0.269824, 0.273547, 0.289937, 0.306676, 0.321096, 0.379630, 0.448266, 0.516278, 0.865922", \
                  "0.307398, 0.309635, 0.311911, 0.315844, 0.332354, 0.349383, 0.363833, 0.422436, 0.491632, 0.559224, 0.908808", \
                  "0.326892, 0.329208, 0.331454, 0.335657, 0.352777, 0.369926, 0.384556, 0.443180, 0.512626, 0.579968, 0.929652", \
                  "0.345655, 0.348051, 0.350288, 0.354591, 0.372140, 0.389860, 0.404649, 0.463403, 0.533039, 0.600211, 0.949895", \
                  "0.413738, 0.416395, 0.418961, 0.423784, 0.443264, 0.462423, 0.478113, 0.538096, 0.608842, 0.675592, 1.025168", \
                  "0.544994, 0.548401, 0.551407, 0.557070, 0.580239, 0.602669, 0.620629, 0.683468, 0.756838, 0.823370, 1.172854", \
                  "0.656030, 0.659666, 0.663203, 0.669526, 0.695695, 0.720955, 0.740834, 0.807664, 0.882316, 0.948756, 1.298240");
        }
        fall_transition (garace_delay_11x11_b92dc597) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.028910, 0.029660, 0.031630, 0.033880, 0.044520, 0.057310, 0.068330, 0.126170, 0.209730, 0.292910, 0.746200", \
                  "0.029340, 0.030620, 0.031490, 0.033920, 0.044580, 0.057100, 0.068280, 0.126280, 0.209660, 0.292900, 0.746200", \
                  "0.028960, 0.030680, 0.031690, 0.033880, 0.044670, 0.057210, 0.068400, 0.126330, 0.209610, 0.292880, 0.746100", \
                  "0.029220, 0.029990, 0.031200, 0.033960, 0.044630, 0.057180, 0.068150, 0.126350, 0.209680, 0.292830, 0.746000", \
                  "0.028750, 0.030320, 0.032010, 0.033960, 0.044650, 0.057550, 0.068530, 0.126960, 0.209450, 0.292500, 0.745800", \
                  "0.031080, 0.032210, 0.033040, 0.036050, 0.046190, 0.058010, 0.068850, 0.127590, 0.209390, 0.292390, 0.745700", \
                  "0.032710, 0.033670, 0.034880, 0.036680, 0.047230, 0.059310, 0.069670, 0.128130, 0.209470, 0.292300, 0.745700", \
                  "0.034000, 0.035140, 0.036220, 0.038890, 0.048460, 0.060610, 0.070840, 0.128850, 0.209590, 0.292300, 0.745700", \
                  "0.038590, 0.040220, 0.041790, 0.043850, 0.054520, 0.066050, 0.075660, 0.132630, 0.210950, 0.292720, 0.745600", \
                  "0.048460, 0.050190, 0.051850, 0.054620, 0.066310, 0.077780, 0.086080, 0.141390, 0.215600, 0.295120, 0.745800", \
                  "0.056600, 0.058390, 0.060310, 0.063320, 0.076500, 0.088130, 0.096510, 0.149660, 0.219900, 0.297200, 0.746100");
        }
      }
    }
  }
}
