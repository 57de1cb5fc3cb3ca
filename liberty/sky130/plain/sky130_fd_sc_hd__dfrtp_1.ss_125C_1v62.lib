library ("garace_sky130_ss_125C_1v62") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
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
  lu_table_template (garace_constraint_14x11_8aafa92c) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 1.000000, 1.250000, 1.500000");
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
    /* run: garace characterise --kit sky130 --corner ss_125C_1v62 --netlist plain --cell sky130_fd_sc_hd__dfrtp_1 --jobs 3 at 83c172d with ngspice-45 */
    /* CLK high pulse width at 0.2895 ns slew is the pulse floor */
    /* CLK high pulse width at 0.5 ns slew is the pulse floor */
    /* CLK high pulse width at 1.5 ns slew is the pulse floor */
    /* CLK low pulse width at 0.3135 ns slew is the pulse floor */
    /* CLK low pulse width at 0.5 ns slew is the pulse floor */
    /* CLK low pulse width at 1.5 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.282394 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.3348 ns slew is the pulse floor */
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
      value : 0.05535783;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 0.05579636;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 0.06881679;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 0.08004631;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 0.05458023;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 0.08384359;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 0.08369584;
    }
    cell_leakage_power : 0.06887671;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.001302;
      rise_capacitance : 0.001303;
      fall_capacitance : 0.001300;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_8_2b7ed950) {
          index_1 ("0.010000, 0.044500, 0.061750, 0.079000, 0.085337, 0.289500, 0.500000, 1.500000");
          values ("0.131667, 0.132667, 0.134667, 0.139917, 0.143228, 0.482500, 0.833333, 2.500000");
        }
        fall_constraint (garace_constraint_8_4fdaf11c) {
          index_1 ("0.010000, 0.068500, 0.097750, 0.127000, 0.136054, 0.313500, 0.500000, 1.500000");
          values ("0.211667, 0.210667, 0.214667, 0.224667, 0.228757, 0.522500, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001053;
      rise_capacitance : 0.001055;
      fall_capacitance : 0.001052;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.001811;
      rise_capacitance : 0.001806;
      fall_capacitance : 0.001816;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_14x11_8aafa92c) {
          index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 1.000000, 1.250000, 1.500000");
          values ("-0.154000, -0.141000, -0.132000, -0.116000, -0.097000, -0.074000, -0.025000, 0.026000, 0.242000, 0.353000, 0.460000", \
                  "-0.182000, -0.170000, -0.161000, -0.144000, -0.125000, -0.104000, -0.056000, -0.007000, 0.201000, 0.307000, 0.413000", \
                  "-0.210000, -0.197000, -0.188000, -0.172000, -0.153000, -0.132000, -0.086000, -0.039000, 0.163000, 0.266000, 0.368000", \
                  "-0.234000, -0.222000, -0.212000, -0.196000, -0.177000, -0.157000, -0.113000, -0.067000, 0.130000, 0.230000, 0.330000", \
                  "-0.255000, -0.242000, -0.233000, -0.217000, -0.198000, -0.178000, -0.135000, -0.090000, 0.103000, 0.200000, 0.298000", \
                  "-0.272000, -0.260000, -0.251000, -0.235000, -0.216000, -0.197000, -0.155000, -0.110000, 0.078000, 0.174000, 0.270000", \
                  "-0.289000, -0.277000, -0.268000, -0.251000, -0.233000, -0.214000, -0.173000, -0.129000, 0.057000, 0.151000, 0.246000", \
                  "-0.318000, -0.306000, -0.297000, -0.280000, -0.262000, -0.243000, -0.204000, -0.160000, 0.020000, 0.112000, 0.204000", \
                  "-0.344000, -0.332000, -0.323000, -0.306000, -0.288000, -0.269000, -0.231000, -0.189000, -0.013000, 0.077000, 0.167000", \
                  "-0.366000, -0.354000, -0.345000, -0.329000, -0.311000, -0.293000, -0.255000, -0.214000, -0.041000, 0.048000, 0.136000", \
                  "-0.387000, -0.375000, -0.366000, -0.349000, -0.331000, -0.313000, -0.277000, -0.236000, -0.066000, 0.020000, 0.107000", \
                  "-0.405000, -0.394000, -0.385000, -0.368000, -0.350000, -0.332000, -0.296000, -0.257000, -0.089000, -0.004000, 0.082000", \
                  "-0.439000, -0.427000, -0.418000, -0.402000, -0.384000, -0.366000, -0.331000, -0.292000, -0.129000, -0.047000, 0.037000", \
                  "-0.468000, -0.456000, -0.448000, -0.431000, -0.413000, -0.396000, -0.361000, -0.324000, -0.165000, -0.084000, -0.002000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x11_5beea9f2) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.272000, 0.271000, 0.272000, 0.279000, 0.297000, 0.340000, 0.430000, 0.514000, 0.591000, 0.661000, 0.727000", \
                  "0.319000, 0.318000, 0.319000, 0.326000, 0.344000, 0.387000, 0.477000, 0.561000, 0.636000, 0.706000, 0.771000", \
                  "0.339000, 0.338000, 0.340000, 0.347000, 0.365000, 0.408000, 0.497000, 0.581000, 0.656000, 0.725000, 0.790000", \
                  "0.357000, 0.357000, 0.358000, 0.364000, 0.383000, 0.426000, 0.515000, 0.598000, 0.673000, 0.742000, 0.807000", \
                  "0.388000, 0.387000, 0.389000, 0.395000, 0.414000, 0.456000, 0.545000, 0.627000, 0.702000, 0.770000, 0.835000", \
                  "0.414000, 0.413000, 0.415000, 0.421000, 0.440000, 0.482000, 0.570000, 0.652000, 0.726000, 0.794000, 0.858000", \
                  "0.437000, 0.436000, 0.438000, 0.444000, 0.463000, 0.505000, 0.593000, 0.674000, 0.748000, 0.816000, 0.880000", \
                  "0.458000, 0.457000, 0.459000, 0.465000, 0.483000, 0.526000, 0.613000, 0.694000, 0.767000, 0.835000, 0.898000", \
                  "0.494000, 0.493000, 0.495000, 0.501000, 0.519000, 0.562000, 0.648000, 0.728000, 0.801000, 0.868000, 0.931000", \
                  "0.525000, 0.524000, 0.526000, 0.532000, 0.551000, 0.593000, 0.678000, 0.758000, 0.830000, 0.897000, 0.959000", \
                  "0.553000, 0.552000, 0.553000, 0.560000, 0.578000, 0.620000, 0.704000, 0.783000, 0.855000, 0.921000, 0.984000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_9_354f9514) {
          index_1 ("0.010000, 0.049900, 0.089800, 0.169600, 0.281320, 0.282394, 0.334800, 0.500000, 1.500000");
          values ("0.282667, 0.303667, 0.329667, 0.387667, 0.469867, 0.470657, 0.558000, 0.833333, 2.500000");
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
          values ("0.265823, 0.279606, 0.307961, 0.368811, 0.517507, 0.906787, 1.938193", \
                  "0.268538, 0.282351, 0.310686, 0.371536, 0.520212, 0.909502, 1.940918", \
                  "0.271102, 0.284985, 0.313300, 0.374130, 0.522846, 0.912126, 1.943542", \
                  "0.277383, 0.291166, 0.319511, 0.380351, 0.529037, 0.918317, 1.949773", \
                  "0.283455, 0.297268, 0.325623, 0.386472, 0.535169, 0.924449, 1.955905", \
                  "0.297552, 0.311374, 0.339709, 0.400559, 0.549236, 0.938526, 1.970022", \
                  "0.311187, 0.324989, 0.353344, 0.414204, 0.562891, 0.952181, 1.983637", \
                  "0.362482, 0.376264, 0.404619, 0.465479, 0.614176, 1.003466, 2.034942", \
                  "0.439348, 0.453231, 0.481556, 0.542396, 0.691122, 1.080442, 2.111988", \
                  "0.547530, 0.561323, 0.589698, 0.650547, 0.799274, 1.188634, 2.220160");
        }
        cell_fall (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.292917, 0.305296, 0.328088, 0.369847, 0.454953, 0.659923, 1.191507", \
                  "0.295604, 0.308103, 0.330896, 0.372625, 0.457730, 0.662660, 1.194444", \
                  "0.298178, 0.310587, 0.333490, 0.375209, 0.460304, 0.665294, 1.197178", \
                  "0.304457, 0.316976, 0.339728, 0.381467, 0.466573, 0.671553, 1.203837", \
                  "0.310698, 0.323067, 0.345909, 0.387669, 0.472774, 0.677714, 1.210498", \
                  "0.324836, 0.337345, 0.360147, 0.401877, 0.486982, 0.691972, 1.225456", \
                  "0.338658, 0.351028, 0.373880, 0.415649, 0.500744, 0.705724, 1.239908", \
                  "0.387866, 0.400395, 0.423157, 0.464907, 0.549962, 0.754942, 1.291326", \
                  "0.460699, 0.473168, 0.495931, 0.537750, 0.622775, 0.827755, 1.365839", \
                  "0.559000, 0.571469, 0.594431, 0.636151, 0.721276, 0.926256, 1.464740");
        }
        rise_transition (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.030310, 0.041740, 0.068960, 0.142230, 0.346050, 0.897080, 2.361900", \
                  "0.030660, 0.041860, 0.069040, 0.142150, 0.346080, 0.897100, 2.361900", \
                  "0.030220, 0.041450, 0.069250, 0.142210, 0.346080, 0.897100, 2.361900", \
                  "0.030630, 0.041870, 0.068920, 0.142170, 0.346080, 0.897100, 2.361800", \
                  "0.029730, 0.041420, 0.069170, 0.142250, 0.346050, 0.897090, 2.361800", \
                  "0.030650, 0.041840, 0.069090, 0.142130, 0.346080, 0.897100, 2.361900", \
                  "0.029760, 0.041440, 0.069170, 0.142260, 0.346050, 0.897080, 2.361900", \
                  "0.030390, 0.041780, 0.068940, 0.142230, 0.346060, 0.897090, 2.361900", \
                  "0.030160, 0.041410, 0.069280, 0.142260, 0.346070, 0.897090, 2.361900", \
                  "0.030380, 0.041800, 0.069040, 0.142270, 0.346060, 0.897070, 2.361900");
        }
        fall_transition (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.029130, 0.036040, 0.051430, 0.087470, 0.182100, 0.446300, 1.166200", \
                  "0.028220, 0.036120, 0.051680, 0.087570, 0.182090, 0.446400, 1.166100", \
                  "0.028610, 0.036400, 0.051640, 0.087700, 0.182020, 0.446400, 1.166200", \
                  "0.028610, 0.036130, 0.051620, 0.087520, 0.182100, 0.446400, 1.166200", \
                  "0.029180, 0.035980, 0.051310, 0.087600, 0.182060, 0.446300, 1.166200", \
                  "0.028230, 0.036140, 0.051700, 0.087590, 0.182090, 0.446400, 1.166100", \
                  "0.029170, 0.036040, 0.051320, 0.087610, 0.182050, 0.446300, 1.166100", \
                  "0.028590, 0.036140, 0.051650, 0.087540, 0.182100, 0.446400, 1.166100", \
                  "0.028700, 0.036200, 0.051600, 0.087500, 0.182000, 0.446400, 1.166100", \
                  "0.028700, 0.036500, 0.051700, 0.087700, 0.182100, 0.446400, 1.166100");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_12x11_fc94cc58) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
          values ("0.161033, 0.168013, 0.174089, 0.198339, 0.222653, 0.243448, 0.267463, 0.289013, 0.328951, 0.533609, 1.070973", \
                  "0.167502, 0.174602, 0.180498, 0.204898, 0.229142, 0.249927, 0.274012, 0.295532, 0.335470, 0.540128, 1.077522", \
                  "0.181855, 0.188915, 0.194811, 0.219220, 0.243455, 0.264240, 0.288315, 0.309865, 0.349793, 0.554461, 1.091885", \
                  "0.215447, 0.222367, 0.228442, 0.252652, 0.276947, 0.297731, 0.321757, 0.343317, 0.383265, 0.587903, 1.125317", \
                  "0.294552, 0.301572, 0.307447, 0.331577, 0.355722, 0.376466, 0.400542, 0.422062, 0.462020, 0.666538, 1.204222", \
                  "0.317545, 0.324365, 0.330361, 0.354340, 0.378555, 0.399299, 0.423305, 0.444855, 0.484823, 0.689281, 1.226965", \
                  "0.340198, 0.347208, 0.353014, 0.377124, 0.401238, 0.421983, 0.446028, 0.467558, 0.507516, 0.711924, 1.249708", \
                  "0.362472, 0.369412, 0.375507, 0.399517, 0.423742, 0.444526, 0.468522, 0.490052, 0.530020, 0.734468, 1.272252", \
                  "0.384025, 0.391295, 0.397321, 0.421610, 0.445915, 0.466709, 0.490715, 0.512245, 0.552203, 0.756611, 1.294395", \
                  "0.462818, 0.470728, 0.477454, 0.503964, 0.529568, 0.551013, 0.575148, 0.596638, 0.636496, 0.840684, 1.378668", \
                  "0.614553, 0.624243, 0.632389, 0.663589, 0.692893, 0.716348, 0.741473, 0.763333, 0.803381, 1.008069, 1.545953", \
                  "0.742180, 0.753260, 0.762496, 0.797875, 0.830740, 0.856134, 0.881960, 0.903920, 0.944366, 1.149456, 1.687440");
        }
        fall_transition (garace_delay_12x11_fc94cc58) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
          values ("0.030350, 0.034510, 0.038090, 0.055170, 0.075030, 0.092430, 0.114040, 0.135870, 0.186710, 0.450380, 1.163900", \
                  "0.030440, 0.034710, 0.038690, 0.055220, 0.075000, 0.092230, 0.114100, 0.135910, 0.186770, 0.450360, 1.163900", \
                  "0.030590, 0.034720, 0.038670, 0.055220, 0.074920, 0.092290, 0.114090, 0.135930, 0.186810, 0.450310, 1.163900", \
                  "0.030520, 0.034630, 0.038060, 0.055230, 0.075050, 0.092450, 0.114000, 0.135980, 0.186910, 0.450090, 1.163800", \
                  "0.030090, 0.034590, 0.038590, 0.055260, 0.075100, 0.092260, 0.114090, 0.136790, 0.187330, 0.449500, 1.163800", \
                  "0.030610, 0.034690, 0.038050, 0.055340, 0.075130, 0.092480, 0.113970, 0.137000, 0.187300, 0.449240, 1.163700", \
                  "0.030600, 0.034930, 0.038900, 0.055450, 0.075130, 0.092400, 0.114070, 0.137500, 0.187430, 0.449100, 1.163800", \
                  "0.031220, 0.034960, 0.038960, 0.055660, 0.075470, 0.092600, 0.114160, 0.137810, 0.187390, 0.448800, 1.163700", \
                  "0.032410, 0.037060, 0.040160, 0.056460, 0.075830, 0.092920, 0.114290, 0.138430, 0.187540, 0.448500, 1.163700", \
                  "0.037650, 0.042210, 0.045740, 0.061640, 0.080030, 0.095990, 0.116690, 0.141370, 0.188580, 0.447500, 1.163700", \
                  "0.048070, 0.053090, 0.057070, 0.074260, 0.091840, 0.105670, 0.127590, 0.150190, 0.194110, 0.446500, 1.163700", \
                  "0.057340, 0.062790, 0.067200, 0.085700, 0.102500, 0.115030, 0.137280, 0.157610, 0.198970, 0.446600, 1.164000");
        }
      }
    }
  }
}
