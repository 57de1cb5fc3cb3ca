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
  lu_table_template (garace_constraint_10_a14108b2) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.242000, 0.245106, 0.256495, 0.327000, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_10_863f71d5) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.060700, 0.086050, 0.111400, 0.135932, 0.140838, 0.220816, 0.305700, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_12x12_a102a59a) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_13x9_fcf3b0bb) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
  }
  lu_table_template (garace_constraint_9_4d748752) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.043300, 0.059950, 0.076600, 0.079375, 0.182450, 0.288300, 0.500000, 1.500000");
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
    /* run: garace characterise --kit sky130 --netlist extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfrtp_1 --jobs 3 at a57ea9a with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* pulse loads: 0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876 pF on every output */
    /* CLK high pulse width at 0.182450 ns slew is the pulse floor */
    /* CLK high pulse width at 0.288300 ns slew is the pulse floor */
    /* CLK high pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK high pulse width at 1.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.140838 ns slew is the pulse floor */
    /* CLK low pulse width at 0.220816 ns slew is the pulse floor */
    /* CLK low pulse width at 0.305700 ns slew is the pulse floor */
    /* CLK low pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.327000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B recovery_rising: largest entry 0.323000 ns at [0.010000, 1.500000] set by both clock histories alike; the pulse binds at 97 and the rest at 0 of 117 entries */
    /* RESET_B removal_rising: largest entry 0.831000 ns at [1.500000, 1.500000] set by the clock at rest (one clock pulse during the assertion gives 0.687000 ns); the pulse binds at 0 and the rest at 144 of 144 entries */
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
      value : 0.05986330;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 0.05987830;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 0.06145449;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 0.06646037;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 0.05608930;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 0.06457333;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 0.07254110;
    }
    cell_leakage_power : 0.06298003;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.001675;
      rise_capacitance : 0.001676;
      fall_capacitance : 0.001673;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_9_4d748752) {
          index_1 ("0.010000, 0.043300, 0.059950, 0.076600, 0.079375, 0.182450, 0.288300, 0.500000, 1.500000");
          values ("0.128667, 0.127667, 0.128667, 0.131479, 0.133292, 0.304083, 0.480500, 0.833333, 2.500000");
        }
        fall_constraint (garace_constraint_10_863f71d5) {
          index_1 ("0.010000, 0.060700, 0.086050, 0.111400, 0.135932, 0.140838, 0.220816, 0.305700, 0.500000, 1.500000");
          values ("0.186667, 0.193667, 0.202667, 0.215667, 0.231553, 0.234730, 0.368027, 0.509500, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001606;
      rise_capacitance : 0.001608;
      fall_capacitance : 0.001605;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002969;
      rise_capacitance : 0.002966;
      fall_capacitance : 0.002972;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_13x9_fcf3b0bb) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
          values ("-0.127000, -0.114000, -0.100000, -0.082000, -0.044000, -0.009000, 0.068000, 0.151000, 0.323000", \
                  "-0.152000, -0.140000, -0.127000, -0.111000, -0.074000, -0.039000, 0.034000, 0.115000, 0.280000", \
                  "-0.176000, -0.164000, -0.152000, -0.137000, -0.101000, -0.067000, 0.004000, 0.082000, 0.241000", \
                  "-0.195000, -0.184000, -0.172000, -0.158000, -0.123000, -0.089000, -0.019000, 0.055000, 0.210000", \
                  "-0.211000, -0.200000, -0.188000, -0.175000, -0.141000, -0.107000, -0.039000, 0.034000, 0.185000", \
                  "-0.235000, -0.225000, -0.214000, -0.201000, -0.169000, -0.135000, -0.069000, 0.001000, 0.147000", \
                  "-0.254000, -0.244000, -0.234000, -0.221000, -0.191000, -0.157000, -0.092000, -0.024000, 0.118000", \
                  "-0.270000, -0.260000, -0.250000, -0.238000, -0.208000, -0.175000, -0.111000, -0.045000, 0.095000", \
                  "-0.283000, -0.273000, -0.263000, -0.252000, -0.223000, -0.190000, -0.126000, -0.061000, 0.075000", \
                  "-0.294000, -0.284000, -0.275000, -0.263000, -0.235000, -0.202000, -0.139000, -0.075000, 0.059000", \
                  "-0.303000, -0.294000, -0.284000, -0.273000, -0.245000, -0.213000, -0.150000, -0.087000, 0.046000", \
                  "-0.318000, -0.309000, -0.299000, -0.288000, -0.262000, -0.230000, -0.167000, -0.106000, 0.024000", \
                  "-0.328000, -0.319000, -0.310000, -0.299000, -0.273000, -0.242000, -0.180000, -0.119000, 0.008000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_12x12_a102a59a) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.244000, 0.244000, 0.246000, 0.252000, 0.269000, 0.310000, 0.395000, 0.435000, 0.473000, 0.543000, 0.608000, 0.670000", \
                  "0.266000, 0.266000, 0.268000, 0.274000, 0.291000, 0.332000, 0.417000, 0.457000, 0.495000, 0.565000, 0.630000, 0.691000", \
                  "0.286000, 0.286000, 0.288000, 0.294000, 0.312000, 0.353000, 0.437000, 0.477000, 0.514000, 0.584000, 0.649000, 0.709000", \
                  "0.303000, 0.303000, 0.305000, 0.311000, 0.328000, 0.369000, 0.453000, 0.493000, 0.530000, 0.600000, 0.664000, 0.725000", \
                  "0.317000, 0.317000, 0.319000, 0.325000, 0.342000, 0.383000, 0.467000, 0.506000, 0.543000, 0.613000, 0.677000, 0.737000", \
                  "0.339000, 0.339000, 0.341000, 0.347000, 0.364000, 0.405000, 0.488000, 0.528000, 0.564000, 0.633000, 0.697000, 0.757000", \
                  "0.357000, 0.357000, 0.358000, 0.365000, 0.382000, 0.422000, 0.505000, 0.544000, 0.581000, 0.649000, 0.713000, 0.773000", \
                  "0.371000, 0.371000, 0.373000, 0.379000, 0.396000, 0.437000, 0.519000, 0.558000, 0.594000, 0.663000, 0.726000, 0.785000", \
                  "0.383000, 0.383000, 0.385000, 0.391000, 0.408000, 0.449000, 0.531000, 0.569000, 0.605000, 0.673000, 0.736000, 0.796000", \
                  "0.402000, 0.402000, 0.404000, 0.410000, 0.427000, 0.467000, 0.548000, 0.587000, 0.623000, 0.690000, 0.753000, 0.812000", \
                  "0.416000, 0.416000, 0.418000, 0.424000, 0.441000, 0.481000, 0.561000, 0.599000, 0.635000, 0.702000, 0.764000, 0.823000", \
                  "0.427000, 0.427000, 0.428000, 0.435000, 0.452000, 0.491000, 0.571000, 0.608000, 0.644000, 0.711000, 0.773000, 0.831000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_10_a14108b2) {
          index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.242000, 0.245106, 0.256495, 0.327000, 0.500000, 1.500000");
          values ("0.275667, 0.288667, 0.307667, 0.353667, 0.417333, 0.419510, 0.429492, 0.545000, 0.833333, 2.500000");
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
          values ("0.246998, 0.251642, 0.255957, 0.266444, 0.276073, 0.322177, 0.437598, 0.740555, 1.542983", \
                  "0.251768, 0.256415, 0.260728, 0.271216, 0.280847, 0.326948, 0.442371, 0.745328, 1.547742", \
                  "0.262798, 0.267439, 0.271756, 0.282243, 0.291874, 0.337975, 0.453398, 0.756355, 1.558765", \
                  "0.275414, 0.280060, 0.284374, 0.294862, 0.304491, 0.350598, 0.466019, 0.768975, 1.571392", \
                  "0.287426, 0.292068, 0.296384, 0.306876, 0.316502, 0.362607, 0.478029, 0.780987, 1.583397", \
                  "0.327821, 0.332465, 0.336779, 0.347269, 0.356897, 0.403003, 0.518425, 0.821382, 1.623802", \
                  "0.357855, 0.362497, 0.366813, 0.377304, 0.386935, 0.433035, 0.548457, 0.851417, 1.653835", \
                  "0.379469, 0.384112, 0.388428, 0.398920, 0.408546, 0.454650, 0.570071, 0.873032, 1.675458", \
                  "0.412201, 0.416846, 0.421165, 0.431653, 0.441283, 0.487386, 0.602805, 0.905767, 1.708183", \
                  "0.422993, 0.427640, 0.431959, 0.442449, 0.452080, 0.498181, 0.613600, 0.916566, 1.718977", \
                  "0.424154, 0.428797, 0.433114, 0.443607, 0.453234, 0.499338, 0.614756, 0.917722, 1.720143", \
                  "0.425275, 0.429921, 0.434237, 0.444729, 0.454358, 0.500465, 0.615881, 0.918844, 1.721262", \
                  "0.427402, 0.432051, 0.436367, 0.446859, 0.456491, 0.502590, 0.618009, 0.920973, 1.723398", \
                  "0.429396, 0.434041, 0.438356, 0.448849, 0.458477, 0.504583, 0.619999, 0.922966, 1.725393", \
                  "0.430337, 0.434983, 0.439301, 0.449792, 0.459423, 0.505528, 0.620945, 0.923910, 1.726332", \
                  "0.431252, 0.435899, 0.440215, 0.450707, 0.460338, 0.506438, 0.621857, 0.924823, 1.727250");
        }
        cell_fall (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.272512, 0.276623, 0.280301, 0.288728, 0.295926, 0.325514, 0.384372, 0.519597, 0.869307", \
                  "0.277256, 0.281349, 0.285048, 0.293474, 0.300673, 0.330262, 0.389120, 0.524346, 0.874086", \
                  "0.288355, 0.292459, 0.296147, 0.304577, 0.311780, 0.341366, 0.400225, 0.535457, 0.885268", \
                  "0.301171, 0.305284, 0.308963, 0.317390, 0.324590, 0.354179, 0.413034, 0.548256, 0.898146", \
                  "0.313111, 0.317237, 0.320897, 0.329339, 0.336543, 0.366135, 0.424991, 0.560218, 0.910168", \
                  "0.352471, 0.356595, 0.360262, 0.368699, 0.375899, 0.405499, 0.464356, 0.599576, 0.949686", \
                  "0.381502, 0.385602, 0.389292, 0.397723, 0.404923, 0.434523, 0.493373, 0.628603, 0.978773", \
                  "0.402159, 0.406259, 0.409959, 0.418389, 0.425589, 0.455179, 0.514039, 0.649269, 0.999469", \
                  "0.432777, 0.436897, 0.440557, 0.449007, 0.456207, 0.485817, 0.544677, 0.679897, 1.030107", \
                  "0.442488, 0.446618, 0.450278, 0.458728, 0.465928, 0.495538, 0.554408, 0.689628, 1.039838", \
                  "0.443512, 0.447652, 0.451332, 0.459762, 0.466972, 0.496572, 0.555432, 0.690662, 1.040862", \
                  "0.444501, 0.448631, 0.452321, 0.460761, 0.467961, 0.497551, 0.556421, 0.691641, 1.041851", \
                  "0.446369, 0.450489, 0.454169, 0.462619, 0.469809, 0.499409, 0.558279, 0.693499, 1.043709", \
                  "0.448092, 0.452212, 0.455892, 0.464332, 0.471542, 0.501132, 0.560002, 0.695222, 1.045432", \
                  "0.448891, 0.453011, 0.456691, 0.465141, 0.472341, 0.501941, 0.560801, 0.696031, 1.046231", \
                  "0.449680, 0.453790, 0.457490, 0.465910, 0.473120, 0.502720, 0.561580, 0.696810, 1.047010");
        }
        rise_transition (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.029060, 0.033291, 0.037412, 0.048094, 0.058695, 0.116175, 0.275718, 0.705819, 1.848950", \
                  "0.029074, 0.033266, 0.037438, 0.048129, 0.058668, 0.116157, 0.275724, 0.705821, 1.848950", \
                  "0.029179, 0.033352, 0.037390, 0.048115, 0.058664, 0.116157, 0.275721, 0.705819, 1.848950", \
                  "0.029082, 0.033350, 0.037412, 0.048134, 0.058685, 0.116175, 0.275717, 0.705819, 1.848960", \
                  "0.029028, 0.033274, 0.037409, 0.048093, 0.058660, 0.116156, 0.275716, 0.705821, 1.848960", \
                  "0.029041, 0.033296, 0.037411, 0.048123, 0.058668, 0.116176, 0.275718, 0.705819, 1.848960", \
                  "0.029173, 0.033329, 0.037463, 0.048107, 0.058666, 0.116163, 0.275726, 0.705821, 1.848960", \
                  "0.029027, 0.033278, 0.037460, 0.048088, 0.058674, 0.116165, 0.275718, 0.705822, 1.848960", \
                  "0.029160, 0.033373, 0.037435, 0.048111, 0.058679, 0.116163, 0.275728, 0.705821, 1.848950", \
                  "0.029165, 0.033375, 0.037481, 0.048109, 0.058678, 0.116170, 0.275727, 0.705823, 1.848950", \
                  "0.029044, 0.033300, 0.037447, 0.048112, 0.058693, 0.116178, 0.275721, 0.705822, 1.848960", \
                  "0.029079, 0.033326, 0.037406, 0.048115, 0.058714, 0.116189, 0.275723, 0.705820, 1.848960", \
                  "0.029212, 0.033346, 0.037490, 0.048123, 0.058685, 0.116172, 0.275727, 0.705821, 1.848960", \
                  "0.029052, 0.033307, 0.037433, 0.048134, 0.058681, 0.116179, 0.275722, 0.705821, 1.848960", \
                  "0.029110, 0.033340, 0.037416, 0.048137, 0.058708, 0.116186, 0.275725, 0.705820, 1.848960", \
                  "0.029142, 0.033333, 0.037419, 0.048157, 0.058727, 0.116187, 0.275722, 0.705821, 1.848950");
        }
        fall_transition (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.026546, 0.029014, 0.031272, 0.036650, 0.041595, 0.065342, 0.124868, 0.290010, 0.747220", \
                  "0.026519, 0.029057, 0.031264, 0.036691, 0.041596, 0.065357, 0.124865, 0.290020, 0.747220", \
                  "0.026522, 0.028989, 0.031272, 0.036726, 0.041599, 0.065343, 0.124872, 0.290020, 0.747230", \
                  "0.026551, 0.029018, 0.031275, 0.036647, 0.041614, 0.065347, 0.124871, 0.290020, 0.747220", \
                  "0.026525, 0.028980, 0.031324, 0.036653, 0.041649, 0.065315, 0.124866, 0.290010, 0.747220", \
                  "0.026515, 0.028990, 0.031302, 0.036658, 0.041625, 0.065319, 0.124880, 0.290010, 0.747220", \
                  "0.026510, 0.029010, 0.031290, 0.036660, 0.041620, 0.065360, 0.124870, 0.290020, 0.747220", \
                  "0.026510, 0.029030, 0.031260, 0.036700, 0.041610, 0.065340, 0.124880, 0.290010, 0.747230", \
                  "0.026540, 0.029000, 0.031300, 0.036670, 0.041640, 0.065320, 0.124870, 0.290010, 0.747220", \
                  "0.026530, 0.029060, 0.031280, 0.036680, 0.041620, 0.065320, 0.124890, 0.290010, 0.747220", \
                  "0.026580, 0.029010, 0.031360, 0.036690, 0.041650, 0.065340, 0.124880, 0.290010, 0.747220", \
                  "0.026590, 0.029020, 0.031300, 0.036680, 0.041630, 0.065350, 0.124880, 0.290010, 0.747220", \
                  "0.026530, 0.029100, 0.031280, 0.036720, 0.041610, 0.065330, 0.124880, 0.290010, 0.747220", \
                  "0.026550, 0.029010, 0.031350, 0.036680, 0.041640, 0.065340, 0.124870, 0.290010, 0.747220", \
                  "0.026600, 0.029010, 0.031300, 0.036690, 0.041650, 0.065350, 0.124890, 0.290020, 0.747220", \
                  "0.026560, 0.029030, 0.031310, 0.036740, 0.041620, 0.065340, 0.124880, 0.290010, 0.747220");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_13x11_1b0c6711) {
          index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.138551, 0.140775, 0.142863, 0.146712, 0.163079, 0.179900, 0.194337, 0.252761, 0.320462, 0.389375, 0.739203", \
                  "0.144135, 0.146367, 0.148448, 0.152294, 0.168678, 0.185497, 0.199934, 0.258365, 0.326077, 0.394982, 0.744802", \
                  "0.147465, 0.149673, 0.151746, 0.155615, 0.171984, 0.188809, 0.203242, 0.261678, 0.329397, 0.398296, 0.748118", \
                  "0.150814, 0.153012, 0.155121, 0.158967, 0.175333, 0.192162, 0.206601, 0.265030, 0.332760, 0.401651, 0.751463", \
                  "0.157622, 0.159830, 0.161901, 0.165770, 0.182132, 0.198950, 0.213388, 0.271824, 0.339574, 0.408451, 0.758255", \
                  "0.189823, 0.192036, 0.194124, 0.197967, 0.214295, 0.231088, 0.245521, 0.303956, 0.371889, 0.440626, 0.790387", \
                  "0.265557, 0.267750, 0.269826, 0.273631, 0.289895, 0.306670, 0.321102, 0.379539, 0.448268, 0.516266, 0.865952", \
                  "0.307468, 0.309759, 0.311919, 0.315869, 0.332444, 0.349378, 0.363889, 0.422359, 0.491646, 0.559168, 0.908838", \
                  "0.327008, 0.329387, 0.331595, 0.335703, 0.352766, 0.369959, 0.384577, 0.443103, 0.512642, 0.579972, 0.929622", \
                  "0.345692, 0.348143, 0.350442, 0.354675, 0.372220, 0.389810, 0.404638, 0.463281, 0.533041, 0.600215, 0.949855", \
                  "0.413778, 0.416538, 0.419116, 0.423833, 0.443261, 0.462390, 0.478208, 0.537958, 0.608828, 0.675588, 1.025148", \
                  "0.545108, 0.548404, 0.551500, 0.557131, 0.580270, 0.602725, 0.620754, 0.683459, 0.756853, 0.823383, 1.172833", \
                  "0.656036, 0.659771, 0.663245, 0.669618, 0.695701, 0.720980, 0.741010, 0.807674, 0.882350, 0.948750, 1.298210");
        }
        fall_transition (garace_delay_13x11_1b0c6711) {
          index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.028084, 0.029465, 0.030694, 0.033008, 0.043911, 0.056697, 0.067801, 0.126020, 0.209584, 0.292849, 0.746170", \
                  "0.028145, 0.029457, 0.030648, 0.033023, 0.043924, 0.056667, 0.067813, 0.126019, 0.209576, 0.292846, 0.746150", \
                  "0.028151, 0.029402, 0.030705, 0.033037, 0.043873, 0.056680, 0.067808, 0.126027, 0.209579, 0.292833, 0.746140", \
                  "0.028084, 0.029436, 0.030722, 0.032990, 0.043904, 0.056705, 0.067785, 0.126034, 0.209581, 0.292834, 0.746140", \
                  "0.028142, 0.029399, 0.030711, 0.033034, 0.043878, 0.056680, 0.067809, 0.126031, 0.209567, 0.292818, 0.746120", \
                  "0.028093, 0.029441, 0.030653, 0.033039, 0.043965, 0.056700, 0.067839, 0.126143, 0.209519, 0.292747, 0.745990", \
                  "0.028302, 0.029666, 0.030895, 0.033210, 0.044108, 0.056857, 0.067925, 0.126729, 0.209299, 0.292430, 0.745740", \
                  "0.030382, 0.031625, 0.032792, 0.034990, 0.045337, 0.057715, 0.068516, 0.127437, 0.209258, 0.292268, 0.745670", \
                  "0.031783, 0.033071, 0.034265, 0.036440, 0.046678, 0.058729, 0.069274, 0.127937, 0.209312, 0.292240, 0.745640", \
                  "0.033162, 0.034487, 0.035690, 0.037922, 0.048147, 0.060042, 0.070334, 0.128597, 0.209433, 0.292230, 0.745630", \
                  "0.038267, 0.039654, 0.040976, 0.043413, 0.053994, 0.065605, 0.075172, 0.132330, 0.210837, 0.292710, 0.745580", \
                  "0.048171, 0.049836, 0.051321, 0.054111, 0.065981, 0.077503, 0.085684, 0.141112, 0.215370, 0.295070, 0.745740", \
                  "0.056347, 0.058203, 0.059867, 0.062973, 0.076130, 0.087780, 0.096073, 0.149336, 0.219600, 0.297110, 0.746010");
        }
      }
    }
  }
}
