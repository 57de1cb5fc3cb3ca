library ("garace_sky130_ss_125C_1v62") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* clock history: recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held high for 1 ns and ending before the first measured edge; each cell group says which state set its largest entry */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
  /* constraint load: every output carries the first load of the cell's clock-to-output table while constraints and pulse widths are searched, and each cell group gives that load */
  /* transient step: 4 ps print step, 4 ps largest internal step */
  /* netlist: plain */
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
  nom_voltage : 1.620000;
  nom_temperature : 125.000000;
  operating_conditions ("ss_125C_1v62") {
    process : 1.000000;
    voltage : 1.620000;
    temperature : 125.000000;
  }
  default_operating_conditions : "ss_125C_1v62";
  voltage_map ("VGND", 0.000000);
  voltage_map ("VNB", 0.000000);
  voltage_map ("VPB", 1.620000);
  voltage_map ("VPWR", 1.620000);
  lu_table_template (garace_constraint_11x11_5beea9f2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_14x12_7a953637) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_8_2b7ed950) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.044500, 0.061750, 0.079000, 0.085337, 0.289500, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_8_4fdaf11c) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.068500, 0.097750, 0.127000, 0.136054, 0.313500, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_9_354f9514) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.049900, 0.089800, 0.169600, 0.281320, 0.282394, 0.334800, 0.500000, 1.500000");
  }
  lu_table_template (garace_delay_10x7_736c6e9b) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
    index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
  }
  lu_table_template (garace_delay_12x11_fc94cc58) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
    index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    /* run: garace characterise --kit sky130 --corner ss_125C_1v62 --netlist plain --cell sky130_fd_sc_hd__dfrtp_1 --jobs 3 at dfffe5f with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* CLK high pulse width at 0.289500 ns slew is the pulse floor */
    /* CLK high pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK high pulse width at 1.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.313500 ns slew is the pulse floor */
    /* CLK low pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.282394 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.334800 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B recovery_rising: largest entry 0.461000 ns at [0.010000, 1.500000] set by both clock histories alike; the pulse binds at 139 and the rest at 0 of 168 entries */
    /* RESET_B removal_rising: largest entry 0.984000 ns at [1.500000, 1.500000] set by the clock at rest (one clock pulse during the assertion gives 0.844000 ns); the pulse binds at 0 and the rest at 121 of 121 entries */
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
      value : 0.05535781;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 0.05579643;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 0.06881681;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 0.08004639;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 0.05458025;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 0.08384362;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 0.08369597;
    }
    cell_leakage_power : 0.06887675;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.001305;
      rise_capacitance : 0.001307;
      fall_capacitance : 0.001304;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_8_2b7ed950) {
          index_1 ("0.010000, 0.044500, 0.061750, 0.079000, 0.085337, 0.289500, 0.500000, 1.500000");
          values ("0.130667, 0.131667, 0.134667, 0.139917, 0.143228, 0.482500, 0.833333, 2.500000");
        }
        fall_constraint (garace_constraint_8_4fdaf11c) {
          index_1 ("0.010000, 0.068500, 0.097750, 0.127000, 0.136054, 0.313500, 0.500000, 1.500000");
          values ("0.211667, 0.210667, 0.214667, 0.224667, 0.228757, 0.522500, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001055;
      rise_capacitance : 0.001056;
      fall_capacitance : 0.001054;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.001814;
      rise_capacitance : 0.001812;
      fall_capacitance : 0.001815;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_14x12_7a953637) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("-0.122000, -0.115000, -0.111000, -0.100000, -0.081000, -0.058000, -0.010000, 0.035000, 0.134000, 0.242000, 0.351000, 0.461000", \
                  "-0.151000, -0.144000, -0.140000, -0.129000, -0.111000, -0.089000, -0.042000, 0.002000, 0.098000, 0.202000, 0.307000, 0.413000", \
                  "-0.179000, -0.172000, -0.168000, -0.157000, -0.140000, -0.119000, -0.072000, -0.029000, 0.063000, 0.164000, 0.266000, 0.369000", \
                  "-0.203000, -0.196000, -0.192000, -0.181000, -0.165000, -0.144000, -0.099000, -0.056000, 0.034000, 0.131000, 0.230000, 0.330000", \
                  "-0.224000, -0.217000, -0.213000, -0.202000, -0.186000, -0.166000, -0.122000, -0.079000, 0.008000, 0.103000, 0.201000, 0.298000", \
                  "-0.242000, -0.235000, -0.231000, -0.220000, -0.204000, -0.185000, -0.142000, -0.100000, -0.013000, 0.079000, 0.175000, 0.271000", \
                  "-0.258000, -0.251000, -0.247000, -0.237000, -0.221000, -0.203000, -0.160000, -0.118000, -0.033000, 0.058000, 0.152000, 0.247000", \
                  "-0.286000, -0.279000, -0.276000, -0.265000, -0.250000, -0.233000, -0.192000, -0.150000, -0.067000, 0.021000, 0.112000, 0.205000", \
                  "-0.311000, -0.305000, -0.301000, -0.291000, -0.276000, -0.259000, -0.220000, -0.178000, -0.096000, -0.011000, 0.078000, 0.168000", \
                  "-0.333000, -0.327000, -0.323000, -0.314000, -0.299000, -0.282000, -0.245000, -0.203000, -0.122000, -0.039000, 0.048000, 0.136000", \
                  "-0.353000, -0.347000, -0.344000, -0.334000, -0.320000, -0.303000, -0.267000, -0.226000, -0.146000, -0.064000, 0.021000, 0.108000", \
                  "-0.371000, -0.365000, -0.362000, -0.353000, -0.339000, -0.323000, -0.287000, -0.247000, -0.167000, -0.086000, -0.003000, 0.082000", \
                  "-0.404000, -0.398000, -0.395000, -0.386000, -0.372000, -0.356000, -0.322000, -0.283000, -0.204000, -0.126000, -0.045000, 0.037000", \
                  "-0.432000, -0.426000, -0.423000, -0.414000, -0.401000, -0.386000, -0.352000, -0.315000, -0.236000, -0.160000, -0.082000, -0.001000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x11_5beea9f2) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.272000, 0.271000, 0.273000, 0.279000, 0.297000, 0.340000, 0.430000, 0.515000, 0.591000, 0.661000, 0.727000", \
                  "0.319000, 0.318000, 0.320000, 0.326000, 0.344000, 0.387000, 0.477000, 0.561000, 0.636000, 0.706000, 0.772000", \
                  "0.339000, 0.338000, 0.340000, 0.346000, 0.365000, 0.408000, 0.497000, 0.581000, 0.656000, 0.725000, 0.790000", \
                  "0.357000, 0.356000, 0.358000, 0.364000, 0.383000, 0.426000, 0.515000, 0.598000, 0.673000, 0.742000, 0.807000", \
                  "0.388000, 0.387000, 0.389000, 0.395000, 0.414000, 0.456000, 0.545000, 0.627000, 0.702000, 0.770000, 0.835000", \
                  "0.414000, 0.413000, 0.415000, 0.421000, 0.439000, 0.482000, 0.570000, 0.652000, 0.726000, 0.794000, 0.858000", \
                  "0.437000, 0.436000, 0.438000, 0.444000, 0.463000, 0.505000, 0.593000, 0.674000, 0.748000, 0.816000, 0.879000", \
                  "0.458000, 0.457000, 0.459000, 0.465000, 0.483000, 0.526000, 0.613000, 0.694000, 0.767000, 0.835000, 0.898000", \
                  "0.494000, 0.493000, 0.495000, 0.501000, 0.519000, 0.562000, 0.648000, 0.728000, 0.801000, 0.868000, 0.931000", \
                  "0.525000, 0.524000, 0.526000, 0.532000, 0.550000, 0.593000, 0.678000, 0.758000, 0.830000, 0.897000, 0.959000", \
                  "0.552000, 0.552000, 0.553000, 0.560000, 0.578000, 0.620000, 0.704000, 0.783000, 0.855000, 0.921000, 0.984000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_9_354f9514) {
          index_1 ("0.010000, 0.049900, 0.089800, 0.169600, 0.281320, 0.282394, 0.334800, 0.500000, 1.500000");
          values ("0.284667, 0.303667, 0.330667, 0.387667, 0.469867, 0.470657, 0.558000, 0.833333, 2.500000");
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
        cell_rise (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.266104, 0.279925, 0.308274, 0.369126, 0.517845, 0.907140, 1.938603", \
                  "0.268774, 0.282597, 0.310925, 0.371792, 0.520514, 0.909810, 1.941268", \
                  "0.271397, 0.285228, 0.313555, 0.374425, 0.523146, 0.912439, 1.943902", \
                  "0.277432, 0.291255, 0.319586, 0.380455, 0.529174, 0.918468, 1.949933", \
                  "0.283455, 0.297278, 0.325608, 0.386475, 0.535197, 0.924491, 1.955955", \
                  "0.297359, 0.311191, 0.339519, 0.400390, 0.549110, 0.938405, 1.969862", \
                  "0.311100, 0.324930, 0.353260, 0.414132, 0.562851, 0.952146, 1.983607", \
                  "0.362307, 0.376132, 0.404467, 0.465335, 0.614063, 1.003371, 2.034852", \
                  "0.439213, 0.453045, 0.481384, 0.542254, 0.690990, 1.080324, 2.111838", \
                  "0.547322, 0.561185, 0.589532, 0.650409, 0.799159, 1.188532, 2.220100");
        }
        cell_fall (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.293204, 0.305623, 0.328403, 0.370112, 0.455200, 0.660167, 1.191737", \
                  "0.295848, 0.308253, 0.331033, 0.372738, 0.457828, 0.662804, 1.194554", \
                  "0.298436, 0.310848, 0.333643, 0.375343, 0.460434, 0.665406, 1.197336", \
                  "0.304478, 0.316898, 0.339683, 0.381392, 0.466482, 0.671457, 1.203797", \
                  "0.310606, 0.323015, 0.345803, 0.387506, 0.472597, 0.677567, 1.210297", \
                  "0.324815, 0.337232, 0.360028, 0.401733, 0.486825, 0.691796, 1.225316", \
                  "0.338532, 0.350955, 0.373745, 0.415456, 0.500547, 0.705518, 1.239728", \
                  "0.387763, 0.400192, 0.422987, 0.464703, 0.549796, 0.754776, 1.291096", \
                  "0.460479, 0.472919, 0.495729, 0.537439, 0.622539, 0.827519, 1.365559", \
                  "0.558930, 0.571390, 0.594210, 0.635940, 0.721040, 0.926020, 1.464500");
        }
        rise_transition (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.029190, 0.040882, 0.068733, 0.142070, 0.346033, 0.897075, 2.361880", \
                  "0.029101, 0.040822, 0.068715, 0.142069, 0.346028, 0.897074, 2.361870", \
                  "0.029092, 0.040806, 0.068686, 0.142064, 0.346030, 0.897075, 2.361870", \
                  "0.029191, 0.040883, 0.068732, 0.142069, 0.346033, 0.897075, 2.361870", \
                  "0.029076, 0.040877, 0.068709, 0.142070, 0.346027, 0.897073, 2.361880", \
                  "0.029097, 0.040810, 0.068691, 0.142066, 0.346031, 0.897076, 2.361870", \
                  "0.029171, 0.040874, 0.068721, 0.142063, 0.346034, 0.897076, 2.361880", \
                  "0.029107, 0.040829, 0.068728, 0.142077, 0.346029, 0.897073, 2.361880", \
                  "0.029219, 0.040912, 0.068757, 0.142074, 0.346037, 0.897077, 2.361870", \
                  "0.029044, 0.040953, 0.068791, 0.142108, 0.346044, 0.897073, 2.361870");
        }
        fall_transition (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.027835, 0.035354, 0.050927, 0.087244, 0.181921, 0.446330, 1.166140", \
                  "0.027940, 0.035412, 0.050885, 0.087216, 0.181931, 0.446330, 1.166140", \
                  "0.027965, 0.035455, 0.050882, 0.087250, 0.181932, 0.446330, 1.166140", \
                  "0.027855, 0.035365, 0.050933, 0.087249, 0.181923, 0.446340, 1.166140", \
                  "0.027960, 0.035436, 0.050886, 0.087220, 0.181932, 0.446340, 1.166140", \
                  "0.027952, 0.035450, 0.050915, 0.087259, 0.181933, 0.446340, 1.166140", \
                  "0.027889, 0.035398, 0.050940, 0.087257, 0.181928, 0.446340, 1.166140", \
                  "0.027896, 0.035408, 0.050950, 0.087261, 0.181930, 0.446330, 1.166140", \
                  "0.028010, 0.035490, 0.050910, 0.087230, 0.181930, 0.446330, 1.166140", \
                  "0.027870, 0.035430, 0.050990, 0.087270, 0.181930, 0.446340, 1.166130");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_12x11_fc94cc58) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
          values ("0.162309, 0.169274, 0.175274, 0.199510, 0.223817, 0.244646, 0.268671, 0.290179, 0.330093, 0.534797, 1.072153", \
                  "0.168118, 0.175101, 0.181118, 0.205413, 0.229668, 0.250503, 0.274530, 0.296037, 0.335955, 0.540647, 1.078022", \
                  "0.182139, 0.189105, 0.195116, 0.219401, 0.243661, 0.264500, 0.288531, 0.310042, 0.349959, 0.554654, 1.092045", \
                  "0.215572, 0.222534, 0.228533, 0.252770, 0.276998, 0.297827, 0.321858, 0.343370, 0.383294, 0.587963, 1.125427", \
                  "0.294663, 0.301592, 0.307515, 0.331570, 0.355722, 0.376529, 0.400538, 0.422045, 0.461985, 0.666522, 1.204182", \
                  "0.317554, 0.324455, 0.330372, 0.354382, 0.378522, 0.399328, 0.423328, 0.444829, 0.484773, 0.689275, 1.226985", \
                  "0.340279, 0.347179, 0.353099, 0.377094, 0.401235, 0.422044, 0.446037, 0.467533, 0.507477, 0.711948, 1.249708", \
                  "0.362584, 0.369550, 0.375509, 0.399569, 0.423741, 0.444560, 0.468547, 0.490038, 0.529979, 0.734422, 1.272232", \
                  "0.384131, 0.391315, 0.397375, 0.421655, 0.445915, 0.466767, 0.490750, 0.512230, 0.552162, 0.756595, 1.294435", \
                  "0.462807, 0.470821, 0.477575, 0.503985, 0.529583, 0.551051, 0.575164, 0.596615, 0.636478, 0.840698, 1.378638", \
                  "0.614667, 0.624360, 0.632498, 0.663662, 0.692952, 0.716452, 0.741503, 0.763273, 0.803333, 1.008023, 1.545913", \
                  "0.742254, 0.753323, 0.762568, 0.797940, 0.830800, 0.856210, 0.881960, 0.903940, 0.944353, 1.149470, 1.687440");
        }
        fall_transition (garace_delay_12x11_fc94cc58) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
          values ("0.029552, 0.033879, 0.037674, 0.054638, 0.074649, 0.092034, 0.113810, 0.135650, 0.186604, 0.450355, 1.163940", \
                  "0.029553, 0.033889, 0.037674, 0.054669, 0.074625, 0.092026, 0.113793, 0.135671, 0.186628, 0.450314, 1.163920", \
                  "0.029560, 0.033881, 0.037675, 0.054643, 0.074650, 0.092033, 0.113807, 0.135692, 0.186676, 0.450261, 1.163880", \
                  "0.029544, 0.033849, 0.037642, 0.054661, 0.074653, 0.092041, 0.113802, 0.135837, 0.186847, 0.450066, 1.163820", \
                  "0.029469, 0.033764, 0.037588, 0.054669, 0.074702, 0.092036, 0.113785, 0.136553, 0.187188, 0.449446, 1.163730", \
                  "0.029506, 0.033836, 0.037623, 0.054744, 0.074727, 0.092037, 0.113784, 0.136897, 0.187222, 0.449241, 1.163720", \
                  "0.029774, 0.034110, 0.037863, 0.054912, 0.074822, 0.092078, 0.113807, 0.137286, 0.187251, 0.449000, 1.163710", \
                  "0.030603, 0.034756, 0.038439, 0.055255, 0.075030, 0.092212, 0.113878, 0.137719, 0.187291, 0.448750, 1.163700", \
                  "0.031880, 0.036002, 0.039547, 0.055889, 0.075441, 0.092479, 0.114025, 0.138204, 0.187367, 0.448470, 1.163710", \
                  "0.037121, 0.041415, 0.045107, 0.061185, 0.079730, 0.095613, 0.116467, 0.141158, 0.188435, 0.447330, 1.163700", \
                  "0.047739, 0.052663, 0.056750, 0.073809, 0.091329, 0.105245, 0.127367, 0.149933, 0.193970, 0.446370, 1.163710", \
                  "0.056839, 0.062381, 0.066907, 0.085440, 0.102250, 0.114689, 0.136963, 0.157423, 0.198739, 0.446490, 1.163960");
        }
      }
    }
  }
}
