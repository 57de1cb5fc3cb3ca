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
  lu_table_template (garace_constraint_10_863f71d5) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.060700, 0.086050, 0.111400, 0.135932, 0.140838, 0.220816, 0.305700, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_11x11_bb266fd0) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_13x6_44f67ad8) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.132500, 0.255000, 0.377500, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_6_a7e26bed) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.043300, 0.059950, 0.076600, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_9_a5713921) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.242000, 0.245106, 0.327000, 0.500000, 1.500000");
  }
  lu_table_template (garace_delay_13x11_1b0c6711) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
    index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
  }
  lu_table_template (garace_delay_16x9_8b88977c) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
    index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    /* run: garace characterise --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfrtp_1 --jobs 2 at b0bbc70 with ngspice-45 */
    /* CLK high pulse width at 0.5 ns slew is the pulse floor */
    /* CLK high pulse width at 1.5 ns slew is the pulse floor */
    /* CLK low pulse width at 0.140838 ns slew is the pulse floor */
    /* CLK low pulse width at 0.220816 ns slew is the pulse floor */
    /* CLK low pulse width at 0.3057 ns slew is the pulse floor */
    /* CLK low pulse width at 0.5 ns slew is the pulse floor */
    /* CLK low pulse width at 1.5 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.245106 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.327 ns slew is the pulse floor */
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
        fall_constraint (garace_constraint_10_863f71d5) {
          index_1 ("0.010000, 0.060700, 0.086050, 0.111400, 0.135932, 0.140838, 0.220816, 0.305700, 0.500000, 1.500000");
          values ("0.185667, 0.193667, 0.202667, 0.215667, 0.231553, 0.234730, 0.368027, 0.509500, 0.833333, 2.500000");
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
        rise_constraint (garace_constraint_13x6_44f67ad8) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.132500, 0.255000, 0.377500, 0.500000, 1.500000");
          values ("-0.156000, -0.128000, -0.096000, -0.058000, -0.018000, 0.322000", \
                  "-0.182000, -0.154000, -0.123000, -0.086000, -0.048000, 0.279000", \
                  "-0.206000, -0.178000, -0.148000, -0.113000, -0.076000, 0.240000", \
                  "-0.225000, -0.198000, -0.169000, -0.134000, -0.098000, 0.209000", \
                  "-0.241000, -0.213000, -0.185000, -0.151000, -0.116000, 0.184000", \
                  "-0.266000, -0.239000, -0.210000, -0.178000, -0.144000, 0.147000", \
                  "-0.286000, -0.258000, -0.231000, -0.200000, -0.166000, 0.117000", \
                  "-0.302000, -0.274000, -0.247000, -0.217000, -0.184000, 0.094000", \
                  "-0.315000, -0.288000, -0.261000, -0.231000, -0.198000, 0.075000", \
                  "-0.326000, -0.299000, -0.272000, -0.243000, -0.211000, 0.058000", \
                  "-0.336000, -0.309000, -0.282000, -0.253000, -0.221000, 0.045000", \
                  "-0.351000, -0.324000, -0.297000, -0.269000, -0.238000, 0.023000", \
                  "-0.362000, -0.335000, -0.308000, -0.281000, -0.250000, 0.007000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x11_bb266fd0) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.244000, 0.244000, 0.246000, 0.252000, 0.269000, 0.310000, 0.395000, 0.473000, 0.543000, 0.608000, 0.669000", \
                  "0.266000, 0.266000, 0.268000, 0.274000, 0.291000, 0.332000, 0.417000, 0.495000, 0.565000, 0.630000, 0.691000", \
                  "0.287000, 0.286000, 0.288000, 0.295000, 0.312000, 0.353000, 0.437000, 0.514000, 0.584000, 0.649000, 0.709000", \
                  "0.303000, 0.303000, 0.305000, 0.311000, 0.329000, 0.369000, 0.454000, 0.530000, 0.600000, 0.664000, 0.725000", \
                  "0.317000, 0.317000, 0.319000, 0.325000, 0.342000, 0.383000, 0.467000, 0.544000, 0.613000, 0.677000, 0.737000", \
                  "0.339000, 0.339000, 0.341000, 0.347000, 0.365000, 0.405000, 0.489000, 0.565000, 0.633000, 0.697000, 0.757000", \
                  "0.357000, 0.357000, 0.358000, 0.365000, 0.382000, 0.423000, 0.505000, 0.581000, 0.649000, 0.713000, 0.773000", \
                  "0.383000, 0.383000, 0.385000, 0.391000, 0.408000, 0.449000, 0.531000, 0.606000, 0.674000, 0.737000, 0.796000", \
                  "0.402000, 0.402000, 0.404000, 0.410000, 0.427000, 0.467000, 0.548000, 0.623000, 0.690000, 0.753000, 0.812000", \
                  "0.416000, 0.416000, 0.418000, 0.424000, 0.441000, 0.481000, 0.561000, 0.635000, 0.702000, 0.765000, 0.823000", \
                  "0.427000, 0.427000, 0.429000, 0.435000, 0.452000, 0.491000, 0.571000, 0.644000, 0.711000, 0.773000, 0.831000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_9_a5713921) {
          index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.242000, 0.245106, 0.327000, 0.500000, 1.500000");
          values ("0.256667, 0.274667, 0.296667, 0.344667, 0.406333, 0.408510, 0.545000, 0.833333, 2.500000");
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
        cell_rise (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.246993, 0.251603, 0.255966, 0.266453, 0.276071, 0.322111, 0.437507, 0.740447, 1.542793", \
                  "0.251642, 0.256342, 0.260625, 0.271122, 0.280760, 0.326820, 0.442196, 0.745136, 1.547542", \
                  "0.263025, 0.267635, 0.271998, 0.282485, 0.292113, 0.338142, 0.453539, 0.756479, 1.558905", \
                  "0.275612, 0.280322, 0.284594, 0.295062, 0.304729, 0.350799, 0.466166, 0.769106, 1.571522", \
                  "0.287647, 0.292277, 0.296589, 0.307087, 0.316704, 0.362794, 0.478161, 0.781101, 1.583537", \
                  "0.328052, 0.332752, 0.337034, 0.347532, 0.357169, 0.403229, 0.518606, 0.821546, 1.623942", \
                  "0.358165, 0.362765, 0.367118, 0.377605, 0.387203, 0.433262, 0.548669, 0.851609, 1.654015", \
                  "0.379718, 0.384428, 0.388711, 0.399208, 0.408846, 0.454906, 0.570282, 0.873222, 1.675588", \
                  "0.412493, 0.417103, 0.421466, 0.431963, 0.441581, 0.487621, 0.603017, 0.905957, 1.708373", \
                  "0.423307, 0.427897, 0.432249, 0.442737, 0.452354, 0.498434, 0.613801, 0.916751, 1.719117", \
                  "0.424433, 0.429063, 0.433416, 0.443903, 0.453531, 0.499561, 0.614957, 0.917907, 1.720283", \
                  "0.425512, 0.430222, 0.434504, 0.445002, 0.454639, 0.500709, 0.616076, 0.919016, 1.721452", \
                  "0.427688, 0.432308, 0.436661, 0.447158, 0.456756, 0.502816, 0.618212, 0.921152, 1.723588", \
                  "0.429683, 0.434303, 0.438626, 0.449123, 0.458741, 0.504831, 0.620187, 0.923147, 1.725523", \
                  "0.430632, 0.435232, 0.439604, 0.450092, 0.459719, 0.505759, 0.621146, 0.924096, 1.726492", \
                  "0.431490, 0.436200, 0.440483, 0.450980, 0.460618, 0.506667, 0.622054, 0.924994, 1.727460");
        }
        cell_fall (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.272377, 0.276427, 0.280096, 0.288557, 0.295818, 0.325467, 0.384353, 0.519523, 0.869307", \
                  "0.277098, 0.281198, 0.284997, 0.293418, 0.300570, 0.330229, 0.389124, 0.524294, 0.874078", \
                  "0.288588, 0.292608, 0.296297, 0.304748, 0.312009, 0.341669, 0.400544, 0.535714, 0.885598", \
                  "0.301116, 0.305216, 0.309015, 0.317446, 0.324587, 0.354257, 0.413152, 0.548372, 0.898256", \
                  "0.313198, 0.317468, 0.321028, 0.329528, 0.336800, 0.366409, 0.425274, 0.560524, 0.910408", \
                  "0.352506, 0.356576, 0.360425, 0.368786, 0.375967, 0.405637, 0.464562, 0.599742, 0.949826", \
                  "0.381593, 0.385853, 0.389562, 0.397893, 0.405124, 0.434843, 0.493668, 0.628949, 0.979033", \
                  "0.402499, 0.406459, 0.410168, 0.418599, 0.425831, 0.455550, 0.514375, 0.649655, 0.999839", \
                  "0.432897, 0.437057, 0.440766, 0.449297, 0.456428, 0.486047, 0.544973, 0.680153, 1.030337", \
                  "0.442798, 0.446758, 0.450568, 0.458898, 0.466130, 0.495849, 0.554774, 0.689954, 1.040138", \
                  "0.443582, 0.447742, 0.451551, 0.460082, 0.467113, 0.496832, 0.555758, 0.690938, 1.041122", \
                  "0.444671, 0.448831, 0.452440, 0.460971, 0.468202, 0.497822, 0.556747, 0.691927, 1.042111", \
                  "0.446449, 0.450609, 0.454418, 0.462849, 0.469981, 0.499700, 0.558525, 0.693805, 1.043989", \
                  "0.448322, 0.452382, 0.455991, 0.464522, 0.471753, 0.501472, 0.560298, 0.695578, 1.045762", \
                  "0.449111, 0.453071, 0.456980, 0.465311, 0.472542, 0.502162, 0.561087, 0.696367, 1.046551", \
                  "0.449800, 0.453960, 0.457569, 0.466100, 0.473331, 0.502951, 0.561876, 0.697056, 1.047240");
        }
        rise_transition (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.029960, 0.034460, 0.038410, 0.048520, 0.059310, 0.116370, 0.275730, 0.705840, 1.848900", \
                  "0.030400, 0.034140, 0.038480, 0.048790, 0.059130, 0.116320, 0.275770, 0.705820, 1.849000", \
                  "0.029930, 0.034470, 0.038430, 0.048520, 0.059320, 0.116370, 0.275720, 0.705840, 1.848900", \
                  "0.030410, 0.034140, 0.038480, 0.048790, 0.059120, 0.116320, 0.275770, 0.705830, 1.848900", \
                  "0.030650, 0.034390, 0.038010, 0.048940, 0.059010, 0.116230, 0.275780, 0.705830, 1.848900", \
                  "0.030490, 0.034080, 0.038430, 0.048850, 0.059080, 0.116320, 0.275770, 0.705820, 1.849000", \
                  "0.030460, 0.034340, 0.037930, 0.048500, 0.059270, 0.116380, 0.275720, 0.705850, 1.848900", \
                  "0.030320, 0.034230, 0.038550, 0.048740, 0.059190, 0.116330, 0.275750, 0.705840, 1.849000", \
                  "0.029990, 0.034480, 0.038420, 0.048540, 0.059330, 0.116380, 0.275730, 0.705840, 1.848900", \
                  "0.030580, 0.034400, 0.037960, 0.048910, 0.059150, 0.116280, 0.275770, 0.705840, 1.849000", \
                  "0.029620, 0.034490, 0.038270, 0.048480, 0.059360, 0.116390, 0.275720, 0.705840, 1.849000", \
                  "0.030520, 0.034090, 0.038450, 0.048870, 0.059100, 0.116340, 0.275770, 0.705840, 1.848900", \
                  "0.029770, 0.034490, 0.038530, 0.048520, 0.058920, 0.116390, 0.275720, 0.705830, 1.848900", \
                  "0.030690, 0.034420, 0.038040, 0.048970, 0.059010, 0.116250, 0.275780, 0.705820, 1.849000", \
                  "0.030050, 0.034500, 0.038410, 0.048580, 0.059340, 0.116380, 0.275740, 0.705830, 1.849000", \
                  "0.030180, 0.034330, 0.038610, 0.048670, 0.059260, 0.116360, 0.275760, 0.705830, 1.849000");
        }
        fall_transition (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.027590, 0.030000, 0.031900, 0.037670, 0.042220, 0.065930, 0.125140, 0.290100, 0.747200", \
                  "0.027620, 0.029480, 0.032390, 0.037480, 0.042550, 0.065820, 0.125110, 0.290100, 0.747200", \
                  "0.027670, 0.029950, 0.031920, 0.037690, 0.042240, 0.065920, 0.125130, 0.290000, 0.747200", \
                  "0.027610, 0.029510, 0.032390, 0.037470, 0.042550, 0.065820, 0.125120, 0.290100, 0.747200", \
                  "0.027050, 0.030280, 0.032000, 0.037220, 0.042250, 0.065780, 0.125090, 0.290000, 0.747300", \
                  "0.027780, 0.029300, 0.032390, 0.037610, 0.042560, 0.065830, 0.125100, 0.290100, 0.747200", \
                  "0.026800, 0.029900, 0.031800, 0.037300, 0.042300, 0.065900, 0.125200, 0.290100, 0.747300", \
                  "0.027800, 0.029800, 0.032100, 0.037700, 0.042400, 0.065900, 0.125000, 0.290100, 0.747200", \
                  "0.027300, 0.029900, 0.032300, 0.037300, 0.042500, 0.065800, 0.125100, 0.290100, 0.747200", \
                  "0.027900, 0.029600, 0.032300, 0.037800, 0.042500, 0.065800, 0.125100, 0.290000, 0.747200", \
                  "0.027400, 0.030000, 0.032400, 0.037300, 0.042600, 0.065800, 0.125100, 0.290100, 0.747200", \
                  "0.027000, 0.030300, 0.031900, 0.037200, 0.042200, 0.065800, 0.125100, 0.290100, 0.747300", \
                  "0.027600, 0.029600, 0.032400, 0.037500, 0.042600, 0.065800, 0.125100, 0.290100, 0.747200", \
                  "0.027600, 0.030000, 0.031900, 0.037700, 0.042200, 0.066000, 0.125100, 0.290000, 0.747200", \
                  "0.027900, 0.029300, 0.032400, 0.037700, 0.042500, 0.065900, 0.125100, 0.290000, 0.747200", \
                  "0.027100, 0.030100, 0.032300, 0.037300, 0.042400, 0.065800, 0.125000, 0.290100, 0.747300");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_13x11_1b0c6711) {
          index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.137263, 0.139473, 0.141623, 0.145489, 0.161909, 0.178743, 0.193188, 0.251681, 0.319353, 0.388219, 0.738073", \
                  "0.143662, 0.145832, 0.147852, 0.151728, 0.168148, 0.185062, 0.199407, 0.257960, 0.325622, 0.394498, 0.744322", \
                  "0.146938, 0.149238, 0.151368, 0.155234, 0.171614, 0.188438, 0.202833, 0.261406, 0.329038, 0.397914, 0.747688", \
                  "0.150413, 0.152593, 0.154733, 0.158619, 0.175019, 0.191863, 0.206308, 0.264811, 0.332503, 0.401359, 0.751153", \
                  "0.157345, 0.159655, 0.161655, 0.165451, 0.181910, 0.198805, 0.213160, 0.271713, 0.339395, 0.408261, 0.758085", \
                  "0.189687, 0.191847, 0.193937, 0.197902, 0.214192, 0.231037, 0.245441, 0.303975, 0.371867, 0.440573, 0.790317", \
                  "0.265412, 0.267642, 0.269832, 0.273547, 0.289937, 0.306682, 0.321096, 0.379630, 0.448262, 0.516278, 0.865922", \
                  "0.307398, 0.309638, 0.311918, 0.315844, 0.332354, 0.349378, 0.363833, 0.422436, 0.491628, 0.559224, 0.908808", \
                  "0.326892, 0.329212, 0.331462, 0.335657, 0.352777, 0.369922, 0.384556, 0.443180, 0.512632, 0.579968, 0.929652", \
                  "0.345655, 0.348055, 0.350295, 0.354591, 0.372140, 0.389865, 0.404649, 0.463403, 0.533035, 0.600211, 0.949895", \
                  "0.413738, 0.416398, 0.418968, 0.423784, 0.443264, 0.462418, 0.478113, 0.538096, 0.608848, 0.675592, 1.025168", \
                  "0.545003, 0.548403, 0.551413, 0.557069, 0.580239, 0.602673, 0.620638, 0.683467, 0.756853, 0.823369, 1.172853", \
                  "0.656030, 0.659670, 0.663200, 0.669526, 0.695695, 0.720940, 0.740834, 0.807664, 0.882340, 0.948756, 1.298240");
        }
        fall_transition (garace_delay_13x11_1b0c6711) {
          index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.028910, 0.029660, 0.031640, 0.033880, 0.044520, 0.057320, 0.068330, 0.126170, 0.209730, 0.292910, 0.746200", \
                  "0.029340, 0.030630, 0.031490, 0.033920, 0.044580, 0.057110, 0.068280, 0.126280, 0.209660, 0.292900, 0.746200", \
                  "0.028470, 0.030510, 0.031840, 0.033930, 0.044620, 0.057340, 0.068440, 0.126310, 0.209670, 0.292860, 0.746200", \
                  "0.028980, 0.029730, 0.031580, 0.033890, 0.044540, 0.057300, 0.068300, 0.126190, 0.209730, 0.292910, 0.746200", \
                  "0.028960, 0.030680, 0.031690, 0.033880, 0.044670, 0.057210, 0.068400, 0.126330, 0.209610, 0.292880, 0.746100", \
                  "0.029220, 0.029990, 0.031210, 0.033960, 0.044630, 0.057190, 0.068150, 0.126350, 0.209670, 0.292830, 0.746000", \
                  "0.028750, 0.030320, 0.032000, 0.033960, 0.044650, 0.057560, 0.068530, 0.126960, 0.209440, 0.292500, 0.745800", \
                  "0.031080, 0.032210, 0.033050, 0.036050, 0.046190, 0.058010, 0.068850, 0.127590, 0.209390, 0.292390, 0.745700", \
                  "0.032710, 0.033680, 0.034880, 0.036680, 0.047230, 0.059310, 0.069670, 0.128130, 0.209470, 0.292300, 0.745700", \
                  "0.034000, 0.035140, 0.036220, 0.038890, 0.048460, 0.060610, 0.070840, 0.128850, 0.209580, 0.292300, 0.745700", \
                  "0.038590, 0.040230, 0.041790, 0.043850, 0.054520, 0.066060, 0.075660, 0.132630, 0.210950, 0.292720, 0.745600", \
                  "0.048460, 0.050200, 0.051850, 0.054620, 0.066310, 0.077770, 0.086090, 0.141390, 0.215500, 0.295120, 0.745800", \
                  "0.056600, 0.058390, 0.060310, 0.063320, 0.076500, 0.088130, 0.096510, 0.149660, 0.219800, 0.297200, 0.746100");
        }
      }
    }
  }
}
