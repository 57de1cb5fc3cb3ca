library ("garace_sky130_tt_025C_1v80") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* clock history: recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held high for 1 ns and ending before the first measured edge; each cell group says which state set its largest entry */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
  /* constraint load: every output carries the first load of the cell's clock-to-output table while constraints and pulse widths are searched, and each cell group gives that load */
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
    /* run: garace characterise --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfrtp_1 --jobs 3 at dfffe5f with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* CLK high pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK high pulse width at 1.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.140838 ns slew is the pulse floor */
    /* CLK low pulse width at 0.220816 ns slew is the pulse floor */
    /* CLK low pulse width at 0.305700 ns slew is the pulse floor */
    /* CLK low pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.245106 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.327000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B recovery_rising: largest entry 0.323000 ns at [0.010000, 1.500000] set by both clock histories alike; the pulse binds at 97 and the rest at 1 of 117 entries */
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
      value : 0.05986332;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 0.05987830;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 0.06145454;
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
      value : 0.06457345;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 0.07254113;
    }
    cell_leakage_power : 0.06298006;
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
        rise_constraint (garace_constraint_6_a7e26bed) {
          index_1 ("0.010000, 0.043300, 0.059950, 0.076600, 0.500000, 1.500000");
          values ("0.126667, 0.125667, 0.126667, 0.130667, 0.833333, 2.500000");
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
          values ("-0.127000, -0.114000, -0.100000, -0.082000, -0.044000, -0.009000, 0.067000, 0.152000, 0.323000", \
                  "-0.152000, -0.140000, -0.127000, -0.111000, -0.074000, -0.039000, 0.034000, 0.115000, 0.280000", \
                  "-0.176000, -0.164000, -0.152000, -0.137000, -0.101000, -0.067000, 0.004000, 0.082000, 0.241000", \
                  "-0.195000, -0.184000, -0.172000, -0.158000, -0.123000, -0.089000, -0.020000, 0.055000, 0.210000", \
                  "-0.211000, -0.200000, -0.188000, -0.175000, -0.141000, -0.107000, -0.039000, 0.034000, 0.185000", \
                  "-0.236000, -0.225000, -0.214000, -0.201000, -0.169000, -0.135000, -0.069000, 0.001000, 0.147000", \
                  "-0.255000, -0.244000, -0.234000, -0.221000, -0.191000, -0.157000, -0.092000, -0.024000, 0.118000", \
                  "-0.270000, -0.260000, -0.250000, -0.238000, -0.208000, -0.175000, -0.111000, -0.045000, 0.095000", \
                  "-0.283000, -0.273000, -0.264000, -0.252000, -0.223000, -0.190000, -0.126000, -0.061000, 0.075000", \
                  "-0.294000, -0.284000, -0.275000, -0.263000, -0.235000, -0.202000, -0.139000, -0.075000, 0.059000", \
                  "-0.303000, -0.294000, -0.284000, -0.273000, -0.245000, -0.213000, -0.150000, -0.087000, 0.046000", \
                  "-0.318000, -0.309000, -0.299000, -0.288000, -0.262000, -0.230000, -0.167000, -0.106000, 0.024000", \
                  "-0.329000, -0.319000, -0.310000, -0.299000, -0.273000, -0.242000, -0.180000, -0.119000, 0.008000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_12x12_a102a59a) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.244000, 0.244000, 0.246000, 0.252000, 0.269000, 0.310000, 0.395000, 0.435000, 0.473000, 0.543000, 0.608000, 0.669000", \
                  "0.266000, 0.266000, 0.268000, 0.274000, 0.291000, 0.332000, 0.417000, 0.457000, 0.495000, 0.565000, 0.630000, 0.691000", \
                  "0.286000, 0.286000, 0.288000, 0.294000, 0.312000, 0.353000, 0.437000, 0.477000, 0.514000, 0.584000, 0.649000, 0.709000", \
                  "0.303000, 0.303000, 0.305000, 0.311000, 0.328000, 0.369000, 0.454000, 0.493000, 0.530000, 0.600000, 0.664000, 0.725000", \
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
        fall_constraint (garace_constraint_9_a5713921) {
          index_1 ("0.010000, 0.046000, 0.082000, 0.154000, 0.242000, 0.245106, 0.327000, 0.500000, 1.500000");
          values ("0.257667, 0.274667, 0.296667, 0.344667, 0.406333, 0.408510, 0.545000, 0.833333, 2.500000");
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
          values ("0.246937, 0.251579, 0.255893, 0.266378, 0.276029, 0.322102, 0.437520, 0.740476, 1.542893", \
                  "0.251796, 0.256441, 0.260757, 0.271246, 0.280870, 0.326971, 0.442386, 0.745338, 1.547752", \
                  "0.262855, 0.267496, 0.271813, 0.282296, 0.291927, 0.338021, 0.453439, 0.756395, 1.558805", \
                  "0.275478, 0.280119, 0.284435, 0.294919, 0.304550, 0.350644, 0.466062, 0.769021, 1.571432", \
                  "0.287486, 0.292132, 0.296448, 0.306935, 0.316562, 0.362659, 0.478075, 0.781029, 1.583437", \
                  "0.327885, 0.332529, 0.336846, 0.347336, 0.356961, 0.403062, 0.518477, 0.821432, 1.623852", \
                  "0.357923, 0.362565, 0.366880, 0.377368, 0.386997, 0.433095, 0.548511, 0.851467, 1.653885", \
                  "0.379538, 0.384184, 0.388499, 0.398989, 0.408616, 0.454713, 0.570128, 0.873086, 1.675508", \
                  "0.412267, 0.416911, 0.421231, 0.431721, 0.441347, 0.487446, 0.602858, 0.905819, 1.708233", \
                  "0.423062, 0.427707, 0.432024, 0.442517, 0.452144, 0.498242, 0.613653, 0.916617, 1.719037", \
                  "0.424221, 0.428865, 0.433182, 0.443674, 0.453303, 0.499398, 0.614809, 0.917775, 1.720193", \
                  "0.425344, 0.429988, 0.434304, 0.444794, 0.454425, 0.500516, 0.615932, 0.918896, 1.721312", \
                  "0.427468, 0.432116, 0.436434, 0.446925, 0.456551, 0.502652, 0.618064, 0.921027, 1.723448", \
                  "0.429461, 0.434106, 0.438423, 0.448915, 0.458544, 0.504638, 0.620051, 0.923017, 1.725443", \
                  "0.430408, 0.435053, 0.439369, 0.449859, 0.459491, 0.505584, 0.620999, 0.923963, 1.726382", \
                  "0.431288, 0.435964, 0.440282, 0.450772, 0.460400, 0.506499, 0.621911, 0.924875, 1.727300");
        }
        cell_fall (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.272418, 0.276537, 0.280216, 0.288651, 0.295855, 0.325454, 0.384311, 0.519537, 0.869247", \
                  "0.277298, 0.281411, 0.285089, 0.293516, 0.300714, 0.330304, 0.389162, 0.524376, 0.874126", \
                  "0.288387, 0.292506, 0.296185, 0.304620, 0.311825, 0.341424, 0.400282, 0.535507, 0.885318", \
                  "0.301195, 0.305314, 0.308995, 0.317430, 0.324635, 0.354234, 0.413092, 0.548316, 0.898196", \
                  "0.313167, 0.317284, 0.320968, 0.329398, 0.336609, 0.366198, 0.425058, 0.560278, 0.910218", \
                  "0.352538, 0.356657, 0.360333, 0.368774, 0.375969, 0.405573, 0.464426, 0.599646, 0.949746", \
                  "0.381562, 0.385682, 0.389362, 0.397782, 0.404983, 0.434593, 0.493443, 0.628673, 0.978843", \
                  "0.402209, 0.406329, 0.410009, 0.418449, 0.425659, 0.455259, 0.514119, 0.649339, 0.999539", \
                  "0.432827, 0.436947, 0.440627, 0.449077, 0.456277, 0.485887, 0.544747, 0.679967, 1.030177", \
                  "0.442548, 0.446668, 0.450358, 0.458798, 0.466008, 0.495608, 0.554478, 0.689698, 1.039908", \
                  "0.443582, 0.447712, 0.451392, 0.459832, 0.467042, 0.496642, 0.555502, 0.690732, 1.040932", \
                  "0.444581, 0.448711, 0.452381, 0.460831, 0.468021, 0.497621, 0.556491, 0.691711, 1.041911", \
                  "0.446419, 0.450539, 0.454229, 0.462669, 0.469879, 0.499489, 0.558349, 0.693569, 1.043779", \
                  "0.448172, 0.452292, 0.455962, 0.464402, 0.471602, 0.501212, 0.560072, 0.695292, 1.045502", \
                  "0.448951, 0.453071, 0.456751, 0.465201, 0.472401, 0.502021, 0.560871, 0.696101, 1.046301", \
                  "0.449720, 0.453840, 0.457530, 0.465970, 0.473180, 0.502790, 0.561650, 0.696880, 1.047080");
        }
        rise_transition (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.029182, 0.033427, 0.037482, 0.048157, 0.058709, 0.116142, 0.275713, 0.705809, 1.848950", \
                  "0.029178, 0.033339, 0.037516, 0.048149, 0.058701, 0.116175, 0.275706, 0.705812, 1.848940", \
                  "0.029186, 0.033428, 0.037468, 0.048156, 0.058709, 0.116144, 0.275713, 0.705809, 1.848940", \
                  "0.029209, 0.033422, 0.037470, 0.048143, 0.058699, 0.116153, 0.275714, 0.705809, 1.848940", \
                  "0.029232, 0.033386, 0.037479, 0.048086, 0.058692, 0.116171, 0.275712, 0.705811, 1.848940", \
                  "0.029193, 0.033353, 0.037525, 0.048154, 0.058707, 0.116178, 0.275707, 0.705813, 1.848950", \
                  "0.029225, 0.033439, 0.037485, 0.048125, 0.058715, 0.116170, 0.275713, 0.705812, 1.848940", \
                  "0.029240, 0.033405, 0.037451, 0.048168, 0.058685, 0.116170, 0.275713, 0.705812, 1.848950", \
                  "0.029179, 0.033344, 0.037492, 0.048177, 0.058724, 0.116184, 0.275709, 0.705813, 1.848940", \
                  "0.029180, 0.033381, 0.037545, 0.048193, 0.058738, 0.116186, 0.275708, 0.705812, 1.848950", \
                  "0.029131, 0.033440, 0.037522, 0.048204, 0.058749, 0.116174, 0.275714, 0.705813, 1.848940", \
                  "0.029206, 0.033456, 0.037512, 0.048185, 0.058735, 0.116155, 0.275719, 0.705811, 1.848940", \
                  "0.029243, 0.033402, 0.037530, 0.048147, 0.058723, 0.116189, 0.275715, 0.705811, 1.848940", \
                  "0.029137, 0.033451, 0.037519, 0.048206, 0.058751, 0.116173, 0.275716, 0.705811, 1.848940", \
                  "0.029241, 0.033452, 0.037500, 0.048171, 0.058723, 0.116168, 0.275720, 0.705809, 1.848940", \
                  "0.029055, 0.033417, 0.037515, 0.048123, 0.058720, 0.116188, 0.275717, 0.705812, 1.848950");
        }
        fall_transition (garace_delay_16x9_8b88977c) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.087803, 0.122474, 0.282311, 0.466527, 0.650743, 1.075372, 1.287686, 1.314226, 1.340765, 1.393843, 1.446922, 1.473461, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.002425, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.026595, 0.029080, 0.031294, 0.036760, 0.041677, 0.065379, 0.124877, 0.290010, 0.747220", \
                  "0.026567, 0.029093, 0.031389, 0.036736, 0.041691, 0.065346, 0.124894, 0.290010, 0.747220", \
                  "0.026596, 0.029083, 0.031298, 0.036762, 0.041680, 0.065381, 0.124878, 0.290010, 0.747220", \
                  "0.026604, 0.029088, 0.031299, 0.036767, 0.041679, 0.065380, 0.124878, 0.290020, 0.747220", \
                  "0.026646, 0.029119, 0.031327, 0.036784, 0.041673, 0.065363, 0.124877, 0.290010, 0.747220", \
                  "0.026569, 0.029084, 0.031403, 0.036713, 0.041684, 0.065373, 0.124900, 0.290010, 0.747220", \
                  "0.026590, 0.029000, 0.031380, 0.036700, 0.041690, 0.065380, 0.124890, 0.290010, 0.747220", \
                  "0.026570, 0.029080, 0.031360, 0.036760, 0.041700, 0.065390, 0.124880, 0.290020, 0.747220", \
                  "0.026590, 0.029090, 0.031410, 0.036740, 0.041700, 0.065390, 0.124900, 0.290010, 0.747210", \
                  "0.026660, 0.029130, 0.031330, 0.036810, 0.041680, 0.065380, 0.124880, 0.290010, 0.747210", \
                  "0.026660, 0.029140, 0.031380, 0.036800, 0.041710, 0.065370, 0.124890, 0.290020, 0.747220", \
                  "0.026580, 0.029110, 0.031430, 0.036750, 0.041720, 0.065360, 0.124900, 0.290010, 0.747220", \
                  "0.026630, 0.029120, 0.031330, 0.036800, 0.041700, 0.065400, 0.124880, 0.290020, 0.747210", \
                  "0.026580, 0.029120, 0.031430, 0.036760, 0.041720, 0.065360, 0.124900, 0.290010, 0.747210", \
                  "0.026600, 0.029080, 0.031410, 0.036750, 0.041710, 0.065390, 0.124900, 0.290010, 0.747220", \
                  "0.026520, 0.029130, 0.031330, 0.036810, 0.041690, 0.065390, 0.124890, 0.290010, 0.747220");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_13x11_1b0c6711) {
          index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.138463, 0.140655, 0.142758, 0.146615, 0.162947, 0.179803, 0.194241, 0.252673, 0.320336, 0.389247, 0.739073", \
                  "0.144098, 0.146314, 0.148406, 0.152257, 0.168643, 0.185470, 0.199898, 0.258341, 0.326016, 0.394919, 0.744742", \
                  "0.147448, 0.149637, 0.151745, 0.155600, 0.171971, 0.188792, 0.203232, 0.261670, 0.329354, 0.398250, 0.748068", \
                  "0.150795, 0.153012, 0.155092, 0.158947, 0.175324, 0.192153, 0.206589, 0.265032, 0.332723, 0.401614, 0.751423", \
                  "0.157610, 0.159814, 0.161919, 0.165754, 0.182144, 0.198959, 0.213391, 0.271836, 0.339548, 0.408424, 0.758235", \
                  "0.189832, 0.192068, 0.194122, 0.197967, 0.214303, 0.231113, 0.245534, 0.303984, 0.371875, 0.440615, 0.790367", \
                  "0.265585, 0.267761, 0.269843, 0.273666, 0.289920, 0.306694, 0.321128, 0.379573, 0.448258, 0.516261, 0.865942", \
                  "0.307469, 0.309788, 0.311947, 0.315881, 0.332461, 0.349408, 0.363906, 0.422396, 0.491637, 0.559168, 0.908828", \
                  "0.327021, 0.329387, 0.331646, 0.335732, 0.352793, 0.369979, 0.384603, 0.443142, 0.512632, 0.579962, 0.929622", \
                  "0.345720, 0.348157, 0.350461, 0.354682, 0.372244, 0.389845, 0.404656, 0.463321, 0.533031, 0.600205, 0.949845", \
                  "0.413786, 0.416551, 0.419133, 0.423859, 0.443291, 0.462415, 0.478229, 0.537998, 0.608817, 0.675578, 1.025138", \
                  "0.545124, 0.548419, 0.551507, 0.557153, 0.580283, 0.602748, 0.620772, 0.683436, 0.756833, 0.823373, 1.172813", \
                  "0.656071, 0.659797, 0.663275, 0.669632, 0.695726, 0.721010, 0.741010, 0.807637, 0.882320, 0.948730, 1.298180");
        }
        fall_transition (garace_delay_13x11_1b0c6711) {
          index_1 ("0.010000, 0.023051, 0.030571, 0.038092, 0.053133, 0.122474, 0.282311, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000707, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.024820, 0.045351, 0.065882, 0.174876");
          values ("0.028197, 0.029495, 0.030760, 0.033104, 0.043954, 0.056701, 0.067827, 0.126010, 0.209580, 0.292846, 0.746170", \
                  "0.028146, 0.029523, 0.030799, 0.033121, 0.043926, 0.056748, 0.067866, 0.126032, 0.209582, 0.292841, 0.746150", \
                  "0.028184, 0.029502, 0.030772, 0.033111, 0.043947, 0.056710, 0.067835, 0.126024, 0.209574, 0.292833, 0.746140", \
                  "0.028232, 0.029514, 0.030728, 0.033063, 0.043992, 0.056718, 0.067826, 0.126037, 0.209573, 0.292824, 0.746130", \
                  "0.028104, 0.029517, 0.030797, 0.033097, 0.043972, 0.056741, 0.067861, 0.126046, 0.209573, 0.292822, 0.746110", \
                  "0.028195, 0.029487, 0.030709, 0.033071, 0.044003, 0.056768, 0.067873, 0.126159, 0.209523, 0.292741, 0.745980", \
                  "0.028413, 0.029693, 0.030956, 0.033301, 0.044180, 0.056897, 0.067964, 0.126741, 0.209305, 0.292432, 0.745740", \
                  "0.030423, 0.031740, 0.032841, 0.035115, 0.045433, 0.057757, 0.068580, 0.127432, 0.209254, 0.292279, 0.745660", \
                  "0.031903, 0.033118, 0.034312, 0.036475, 0.046744, 0.058772, 0.069281, 0.127966, 0.209301, 0.292230, 0.745630", \
                  "0.033247, 0.034528, 0.035757, 0.037970, 0.048191, 0.060081, 0.070386, 0.128599, 0.209440, 0.292230, 0.745620", \
                  "0.038301, 0.039747, 0.041021, 0.043423, 0.054033, 0.065654, 0.075209, 0.132340, 0.210832, 0.292700, 0.745580", \
                  "0.048170, 0.049850, 0.051345, 0.054148, 0.066010, 0.077538, 0.085722, 0.141133, 0.215380, 0.295080, 0.745730", \
                  "0.056357, 0.058217, 0.059912, 0.063005, 0.076142, 0.087780, 0.096107, 0.149361, 0.219630, 0.297110, 0.746010");
        }
      }
    }
  }
}
