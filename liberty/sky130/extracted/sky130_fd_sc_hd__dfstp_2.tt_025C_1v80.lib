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
  lu_table_template (garace_constraint_10x10_c824624e) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_11_bbd23d55) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.033400, 0.056800, 0.080200, 0.103600, 0.129324, 0.135362, 0.215562, 0.301800, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_11x10_c22465af) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
  }
  lu_table_template (garace_constraint_6_8c0f130d) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.093400, 0.171008, 0.176800, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_9_3c83e476) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.130000, 0.285927, 0.293146, 0.294302, 0.300463, 0.315000, 0.500000, 1.500000");
  }
  lu_table_template (garace_delay_8x7_c7ebcf6e) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
    index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
  }
  cell ("sky130_fd_sc_hd__dfstp_2") {
    /* run: garace characterise --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dfstp_2 --jobs 2 --build build-sky130_fd_sc_hd__dfstp_2 at e1ab3be with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* pulse loads: 0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289 pF on every output */
    /* CLK high pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK high pulse width at 1.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.135362 ns slew is the pulse floor */
    /* CLK low pulse width at 0.215562 ns slew is the pulse floor */
    /* CLK low pulse width at 0.301800 ns slew is the pulse floor */
    /* CLK low pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 1.500000 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.293146 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.294302 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.300463 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.315000 ns slew is the pulse floor */
    /* SET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* SET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* SET_B recovery_rising: largest entry -0.044000 ns at [0.010000, 0.750000] set by one clock pulse during the assertion (the clock at rest gives -0.051000 ns); the pulse binds at 100 and the rest at 0 of 100 entries */
    /* SET_B removal_rising: largest entry 0.294000 ns at [1.500000, 0.010000] set by the clock at rest (one clock pulse during the assertion gives 0.291000 ns); the pulse binds at 0 and the rest at 110 of 110 entries */
    area : 26.275200;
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
      preset : "!SET_B";
    }
    leakage_power () {
      when : "!CLK&!D&!Q&SET_B";
      value : 0.07817382;
    }
    leakage_power () {
      when : "!CLK&!D&!SET_B&Q";
      value : 0.06077507;
    }
    leakage_power () {
      when : "!CLK&D&!Q&SET_B";
      value : 0.07335779;
    }
    leakage_power () {
      when : "!CLK&D&Q&SET_B";
      value : 0.06228754;
    }
    leakage_power () {
      when : "!Q&CLK&!D&SET_B";
      value : 0.08319429;
    }
    leakage_power () {
      when : "CLK&!D&Q&SET_B";
      value : 0.06464828;
    }
    leakage_power () {
      when : "CLK&D&Q&SET_B";
      value : 0.07106634;
    }
    cell_leakage_power : 0.07050045;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.001676;
      rise_capacitance : 0.001678;
      fall_capacitance : 0.001675;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_6_8c0f130d) {
          index_1 ("0.010000, 0.093400, 0.171008, 0.176800, 0.500000, 1.500000");
          values ("0.303667, 0.298667, 0.297133, 0.297667, 0.833333, 2.500000");
        }
        fall_constraint (garace_constraint_11_bbd23d55) {
          index_1 ("0.010000, 0.033400, 0.056800, 0.080200, 0.103600, 0.129324, 0.135362, 0.215562, 0.301800, 0.500000, 1.500000");
          values ("0.172667, 0.174667, 0.180667, 0.189667, 0.203667, 0.221540, 0.225603, 0.359270, 0.503000, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002130;
      rise_capacitance : 0.002132;
      fall_capacitance : 0.002128;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 0.003018;
      rise_capacitance : 0.003000;
      fall_capacitance : 0.003036;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_10x10_c824624e) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("-0.093000, -0.078000, -0.069000, -0.057000, -0.050000, -0.046000, -0.044000, -0.047000, -0.054000, -0.062000", \
                  "-0.139000, -0.124000, -0.115000, -0.103000, -0.096000, -0.092000, -0.090000, -0.094000, -0.100000, -0.109000", \
                  "-0.157000, -0.142000, -0.133000, -0.121000, -0.114000, -0.110000, -0.108000, -0.112000, -0.118000, -0.127000", \
                  "-0.172000, -0.157000, -0.148000, -0.136000, -0.129000, -0.125000, -0.123000, -0.126000, -0.133000, -0.142000", \
                  "-0.195000, -0.180000, -0.171000, -0.159000, -0.152000, -0.148000, -0.146000, -0.149000, -0.156000, -0.165000", \
                  "-0.213000, -0.198000, -0.188000, -0.176000, -0.170000, -0.166000, -0.164000, -0.167000, -0.174000, -0.183000", \
                  "-0.239000, -0.224000, -0.215000, -0.203000, -0.196000, -0.192000, -0.191000, -0.194000, -0.201000, -0.210000", \
                  "-0.258000, -0.243000, -0.233000, -0.222000, -0.215000, -0.211000, -0.209000, -0.212000, -0.219000, -0.228000", \
                  "-0.271000, -0.256000, -0.246000, -0.235000, -0.228000, -0.224000, -0.222000, -0.225000, -0.232000, -0.241000", \
                  "-0.280000, -0.265000, -0.255000, -0.244000, -0.237000, -0.233000, -0.231000, -0.235000, -0.241000, -0.250000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x10_c22465af) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
          values ("0.115000, 0.106000, 0.100000, 0.092000, 0.082000, 0.077000, 0.074000, 0.074000, 0.079000, 0.097000", \
                  "0.159000, 0.150000, 0.144000, 0.136000, 0.126000, 0.120000, 0.118000, 0.118000, 0.123000, 0.141000", \
                  "0.176000, 0.167000, 0.161000, 0.153000, 0.143000, 0.138000, 0.135000, 0.135000, 0.140000, 0.158000", \
                  "0.190000, 0.181000, 0.175000, 0.167000, 0.157000, 0.152000, 0.149000, 0.149000, 0.154000, 0.172000", \
                  "0.212000, 0.203000, 0.197000, 0.189000, 0.179000, 0.174000, 0.171000, 0.171000, 0.176000, 0.194000", \
                  "0.229000, 0.220000, 0.215000, 0.206000, 0.196000, 0.191000, 0.188000, 0.189000, 0.194000, 0.211000", \
                  "0.243000, 0.235000, 0.229000, 0.220000, 0.210000, 0.205000, 0.202000, 0.203000, 0.208000, 0.225000", \
                  "0.255000, 0.246000, 0.240000, 0.232000, 0.222000, 0.216000, 0.214000, 0.214000, 0.219000, 0.237000", \
                  "0.272000, 0.264000, 0.258000, 0.250000, 0.240000, 0.234000, 0.232000, 0.232000, 0.237000, 0.255000", \
                  "0.285000, 0.277000, 0.271000, 0.262000, 0.252000, 0.247000, 0.244000, 0.245000, 0.249000, 0.267000", \
                  "0.294000, 0.285000, 0.279000, 0.271000, 0.261000, 0.256000, 0.253000, 0.253000, 0.258000, 0.276000");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_9_3c83e476) {
          index_1 ("0.010000, 0.130000, 0.285927, 0.293146, 0.294302, 0.300463, 0.315000, 0.500000, 1.500000");
          values ("0.216667, 0.329667, 0.481545, 0.488577, 0.490503, 0.500772, 0.525000, 0.833333, 2.500000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.311289;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_8x7_c7ebcf6e) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
          values ("0.413548, 0.419339, 0.432671, 0.464838, 0.554236, 0.813163, 1.567133", \
                  "0.418355, 0.424148, 0.437485, 0.469647, 0.559042, 0.817972, 1.571932", \
                  "0.429226, 0.435023, 0.448360, 0.480527, 0.569925, 0.828845, 1.582815", \
                  "0.453066, 0.458854, 0.472188, 0.504346, 0.593747, 0.852677, 1.606627", \
                  "0.491794, 0.497574, 0.510913, 0.543075, 0.632472, 0.891392, 1.645362", \
                  "0.541629, 0.547422, 0.560756, 0.592922, 0.682308, 0.941228, 1.695188", \
                  "0.573211, 0.578996, 0.592335, 0.624494, 0.713885, 0.972795, 1.726745", \
                  "0.591863, 0.597654, 0.610992, 0.643150, 0.732540, 0.991450, 1.745400");
        }
        cell_fall (garace_delay_8x7_c7ebcf6e) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
          values ("0.291367, 0.295477, 0.304627, 0.323767, 0.366607, 0.480147, 0.808987", \
                  "0.296116, 0.300226, 0.309366, 0.328516, 0.371356, 0.484896, 0.813736", \
                  "0.307227, 0.311318, 0.320467, 0.339617, 0.382457, 0.495988, 0.824838", \
                  "0.332098, 0.336168, 0.345338, 0.364478, 0.407318, 0.520858, 0.849698", \
                  "0.372006, 0.376086, 0.385246, 0.404386, 0.447236, 0.560766, 0.889606", \
                  "0.422629, 0.426699, 0.435869, 0.454999, 0.497849, 0.611389, 0.940229", \
                  "0.454032, 0.458123, 0.467272, 0.486422, 0.529262, 0.642802, 0.971643", \
                  "0.471620, 0.475680, 0.484850, 0.503990, 0.546840, 0.660380, 0.989220");
        }
        rise_transition (garace_delay_8x7_c7ebcf6e) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
          values ("0.023521, 0.027568, 0.039458, 0.078506, 0.202456, 0.569510, 1.643060", \
                  "0.023492, 0.027670, 0.039503, 0.078483, 0.202456, 0.569510, 1.643060", \
                  "0.023515, 0.027596, 0.039482, 0.078477, 0.202460, 0.569510, 1.643060", \
                  "0.023559, 0.027667, 0.039490, 0.078490, 0.202460, 0.569510, 1.643060", \
                  "0.023569, 0.027644, 0.039495, 0.078478, 0.202460, 0.569510, 1.643060", \
                  "0.023497, 0.027560, 0.039459, 0.078521, 0.202460, 0.569510, 1.643070", \
                  "0.023558, 0.027688, 0.039508, 0.078492, 0.202460, 0.569520, 1.643060", \
                  "0.023500, 0.027650, 0.039475, 0.078480, 0.202450, 0.569520, 1.643060");
        }
        fall_transition (garace_delay_8x7_c7ebcf6e) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
          values ("0.015820, 0.018240, 0.024470, 0.040700, 0.087480, 0.231900, 0.663780", \
                  "0.015810, 0.018210, 0.024460, 0.040680, 0.087480, 0.231900, 0.663780", \
                  "0.015840, 0.018180, 0.024450, 0.040690, 0.087480, 0.231910, 0.663780", \
                  "0.015720, 0.018200, 0.024470, 0.040690, 0.087470, 0.231900, 0.663780", \
                  "0.015690, 0.018230, 0.024540, 0.040730, 0.087470, 0.231910, 0.663770", \
                  "0.015670, 0.018250, 0.024440, 0.040690, 0.087470, 0.231910, 0.663780", \
                  "0.015690, 0.018260, 0.024480, 0.040720, 0.087470, 0.231900, 0.663780", \
                  "0.015680, 0.018240, 0.024430, 0.040710, 0.087490, 0.231910, 0.663780");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (garace_delay_8x7_c7ebcf6e) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
          values ("0.288921, 0.293686, 0.305721, 0.337407, 0.426980, 0.685763, 1.439713", \
                  "0.294243, 0.299001, 0.311026, 0.342709, 0.432280, 0.691052, 1.445002", \
                  "0.307549, 0.312308, 0.324318, 0.356009, 0.445562, 0.704345, 1.458285", \
                  "0.339909, 0.344660, 0.356670, 0.388349, 0.477911, 0.736687, 1.490617", \
                  "0.414026, 0.418773, 0.430778, 0.462453, 0.552010, 0.810772, 1.564702", \
                  "0.570132, 0.574879, 0.586892, 0.618547, 0.708093, 0.966848, 1.720788", \
                  "0.717272, 0.722090, 0.734169, 0.765831, 0.855374, 1.114195, 1.868195", \
                  "0.837458, 0.842335, 0.854490, 0.886172, 0.975710, 1.234560, 1.988620");
        }
        rise_transition (garace_delay_8x7_c7ebcf6e) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001461, 0.004269, 0.012476, 0.036456, 0.106528, 0.311289");
          values ("0.019054, 0.023247, 0.036062, 0.077029, 0.201971, 0.569260, 1.643040", \
                  "0.019135, 0.023222, 0.036097, 0.077005, 0.201971, 0.569260, 1.643040", \
                  "0.018976, 0.023233, 0.036142, 0.077023, 0.201978, 0.569260, 1.643040", \
                  "0.019134, 0.023235, 0.036087, 0.077003, 0.201977, 0.569260, 1.643040", \
                  "0.019145, 0.023243, 0.036091, 0.077004, 0.201970, 0.569260, 1.643040", \
                  "0.019645, 0.023654, 0.036379, 0.077101, 0.201990, 0.569260, 1.643040", \
                  "0.021022, 0.024976, 0.037284, 0.077422, 0.202060, 0.569280, 1.643040", \
                  "0.022489, 0.026221, 0.038000, 0.077686, 0.202120, 0.569280, 1.643040");
        }
      }
    }
  }
}
