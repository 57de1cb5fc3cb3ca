library ("garace_sky130_ss_125C_1v62") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* clock history: recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held at its far level for 1 ns and ending before the first measured edge (high on a flop's clock, low on a latch's GATE, which rests high before its closing edge); each cell group says which state set its largest entry */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
  /* constraint load: every output carries the first load of the cell's clock-to-output table while recovery and removal are searched, and each cell group gives that load */
  /* pulse loads: a pulse width is the largest over every load of the kit's clock-to-output index, carried by every output, from the constraint load up; each cell group gives those loads */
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
  lu_table_template (garace_constraint_10_383b0db3) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.044500, 0.061750, 0.079000, 0.085337, 0.088506, 0.187418, 0.289500, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_11x11_5beea9f2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_13_75deec89) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.029950, 0.049900, 0.089800, 0.169600, 0.225460, 0.281320, 0.282394, 0.300652, 0.304564, 0.334800, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_14x12_7a953637) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.071250, 0.132500, 0.193750, 0.255000, 0.316250, 0.377500, 0.500000, 0.625000, 0.750000, 0.875000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.040625, 0.071250, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
  }
  lu_table_template (garace_constraint_8_4fdaf11c) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.068500, 0.097750, 0.127000, 0.136054, 0.313500, 0.500000, 1.500000");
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
    /* run: garace characterise --kit sky130 --netlist plain --corner ss_125C_1v62 --cell sky130_fd_sc_hd__dfrtp_1 --jobs 2 at a57ea9a with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* pulse loads: 0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876 pF on every output */
    /* CLK high pulse width at 0.088506 ns slew is the pulse floor */
    /* CLK high pulse width at 0.187418 ns slew is the pulse floor */
    /* CLK high pulse width at 0.289500 ns slew is the pulse floor */
    /* CLK high pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK high pulse width at 1.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.313500 ns slew is the pulse floor */
    /* CLK low pulse width at 0.500000 ns slew is the pulse floor */
    /* CLK low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.304564 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.334800 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B recovery_rising: largest entry 0.460000 ns at [0.010000, 1.500000] set by both clock histories alike; the pulse binds at 138 and the rest at 0 of 168 entries */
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
      value : 0.05535780;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 0.05579641;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 0.06881671;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 0.08004624;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 0.05458038;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 0.08384367;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 0.08369617;
    }
    cell_leakage_power : 0.06887677;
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
        rise_constraint (garace_constraint_10_383b0db3) {
          index_1 ("0.010000, 0.044500, 0.061750, 0.079000, 0.085337, 0.088506, 0.187418, 0.289500, 0.500000, 1.500000");
          values ("0.135667, 0.136667, 0.138667, 0.143104, 0.146338, 0.147510, 0.312363, 0.482500, 0.833333, 2.500000");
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
          values ("-0.122000, -0.115000, -0.111000, -0.100000, -0.081000, -0.058000, -0.010000, 0.035000, 0.134000, 0.242000, 0.351000, 0.460000", \
                  "-0.151000, -0.144000, -0.140000, -0.129000, -0.111000, -0.089000, -0.042000, 0.002000, 0.098000, 0.202000, 0.307000, 0.413000", \
                  "-0.179000, -0.172000, -0.168000, -0.157000, -0.140000, -0.119000, -0.072000, -0.029000, 0.063000, 0.164000, 0.266000, 0.369000", \
                  "-0.203000, -0.196000, -0.192000, -0.181000, -0.165000, -0.144000, -0.099000, -0.056000, 0.034000, 0.131000, 0.231000, 0.331000", \
                  "-0.223000, -0.217000, -0.213000, -0.202000, -0.186000, -0.166000, -0.122000, -0.079000, 0.009000, 0.103000, 0.201000, 0.299000", \
                  "-0.241000, -0.235000, -0.231000, -0.220000, -0.204000, -0.185000, -0.142000, -0.100000, -0.013000, 0.079000, 0.175000, 0.271000", \
                  "-0.257000, -0.251000, -0.247000, -0.236000, -0.221000, -0.202000, -0.160000, -0.118000, -0.033000, 0.058000, 0.152000, 0.247000", \
                  "-0.286000, -0.279000, -0.276000, -0.265000, -0.250000, -0.233000, -0.192000, -0.150000, -0.067000, 0.021000, 0.113000, 0.205000", \
                  "-0.311000, -0.305000, -0.301000, -0.291000, -0.276000, -0.259000, -0.220000, -0.178000, -0.096000, -0.011000, 0.078000, 0.168000", \
                  "-0.333000, -0.327000, -0.323000, -0.314000, -0.299000, -0.282000, -0.245000, -0.203000, -0.122000, -0.039000, 0.048000, 0.136000", \
                  "-0.353000, -0.347000, -0.344000, -0.334000, -0.320000, -0.303000, -0.267000, -0.226000, -0.146000, -0.064000, 0.021000, 0.108000", \
                  "-0.371000, -0.365000, -0.362000, -0.353000, -0.339000, -0.322000, -0.287000, -0.247000, -0.167000, -0.086000, -0.003000, 0.082000", \
                  "-0.404000, -0.398000, -0.395000, -0.386000, -0.372000, -0.356000, -0.322000, -0.283000, -0.204000, -0.126000, -0.045000, 0.037000", \
                  "-0.432000, -0.426000, -0.423000, -0.414000, -0.401000, -0.386000, -0.352000, -0.314000, -0.236000, -0.160000, -0.082000, -0.001000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_11x11_5beea9f2) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.025313, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.250000, 1.500000");
          values ("0.272000, 0.271000, 0.273000, 0.279000, 0.297000, 0.340000, 0.430000, 0.515000, 0.591000, 0.662000, 0.728000", \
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
        fall_constraint (garace_constraint_13_75deec89) {
          index_1 ("0.010000, 0.029950, 0.049900, 0.089800, 0.169600, 0.225460, 0.281320, 0.282394, 0.300652, 0.304564, 0.334800, 0.500000, 1.500000");
          values ("0.303667, 0.309667, 0.319667, 0.343667, 0.399667, 0.441667, 0.486867, 0.487657, 0.504087, 0.507607, 0.558000, 0.833333, 2.500000");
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
          values ("0.266182, 0.280008, 0.308338, 0.369214, 0.517938, 0.907236, 1.938713", \
                  "0.268770, 0.282597, 0.310925, 0.371802, 0.520526, 0.909823, 1.941288", \
                  "0.271377, 0.285206, 0.313537, 0.374412, 0.523140, 0.912436, 1.943902", \
                  "0.277388, 0.291216, 0.319548, 0.380424, 0.529149, 0.918446, 1.949903", \
                  "0.283405, 0.297236, 0.325566, 0.386443, 0.535166, 0.924464, 1.955925", \
                  "0.297303, 0.311131, 0.339464, 0.400343, 0.549066, 0.938364, 1.969822", \
                  "0.311050, 0.324878, 0.353211, 0.414089, 0.562812, 0.952111, 1.983567", \
                  "0.362243, 0.376071, 0.404407, 0.465282, 0.614013, 1.003321, 2.034802", \
                  "0.439154, 0.452988, 0.481326, 0.542204, 0.690945, 1.080280, 2.111798", \
                  "0.547288, 0.561132, 0.589480, 0.650362, 0.799117, 1.188490, 2.220060");
        }
        cell_fall (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.293300, 0.305713, 0.328488, 0.370194, 0.455288, 0.660267, 1.191827", \
                  "0.295849, 0.308247, 0.331029, 0.372733, 0.457827, 0.662804, 1.194554", \
                  "0.298437, 0.310838, 0.333626, 0.375324, 0.460418, 0.665386, 1.197326", \
                  "0.304462, 0.316881, 0.339662, 0.381369, 0.466462, 0.671437, 1.203787", \
                  "0.310577, 0.322992, 0.345769, 0.387469, 0.472564, 0.677537, 1.210267", \
                  "0.324792, 0.337213, 0.359990, 0.401693, 0.486786, 0.691756, 1.225286", \
                  "0.338503, 0.350913, 0.373701, 0.415401, 0.500497, 0.705468, 1.239688", \
                  "0.387734, 0.400157, 0.422943, 0.464651, 0.549746, 0.754726, 1.291046", \
                  "0.460439, 0.472869, 0.495669, 0.537379, 0.622479, 0.827459, 1.365509", \
                  "0.558890, 0.571350, 0.594160, 0.635890, 0.720990, 0.925970, 1.464460");
        }
        rise_transition (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.028961, 0.040756, 0.068677, 0.142066, 0.346039, 0.897085, 2.361880", \
                  "0.028954, 0.040741, 0.068670, 0.142068, 0.346039, 0.897085, 2.361890", \
                  "0.029024, 0.040768, 0.068690, 0.142077, 0.346039, 0.897086, 2.361880", \
                  "0.028973, 0.040793, 0.068699, 0.142067, 0.346039, 0.897084, 2.361880", \
                  "0.029031, 0.040772, 0.068696, 0.142082, 0.346039, 0.897086, 2.361890", \
                  "0.028998, 0.040750, 0.068697, 0.142070, 0.346040, 0.897088, 2.361880", \
                  "0.029036, 0.040756, 0.068690, 0.142080, 0.346040, 0.897087, 2.361880", \
                  "0.028956, 0.040825, 0.068711, 0.142071, 0.346040, 0.897084, 2.361890", \
                  "0.029029, 0.040784, 0.068703, 0.142094, 0.346044, 0.897087, 2.361890", \
                  "0.029127, 0.040819, 0.068748, 0.142117, 0.346051, 0.897088, 2.361890");
        }
        fall_transition (garace_delay_10x7_736c6e9b) {
          index_1 ("0.010000, 0.016525, 0.023051, 0.038092, 0.053133, 0.087803, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001327, 0.003523, 0.009351, 0.024820, 0.065882, 0.174876");
          values ("0.027877, 0.035315, 0.050813, 0.087222, 0.181926, 0.446340, 1.166150", \
                  "0.027870, 0.035310, 0.050818, 0.087215, 0.181939, 0.446340, 1.166150", \
                  "0.027815, 0.035297, 0.050829, 0.087209, 0.181937, 0.446340, 1.166150", \
                  "0.027863, 0.035377, 0.050869, 0.087204, 0.181931, 0.446340, 1.166150", \
                  "0.027795, 0.035319, 0.050841, 0.087221, 0.181923, 0.446350, 1.166140", \
                  "0.027796, 0.035319, 0.050836, 0.087232, 0.181929, 0.446350, 1.166150", \
                  "0.027810, 0.035312, 0.050832, 0.087242, 0.181935, 0.446340, 1.166140", \
                  "0.027844, 0.035360, 0.050899, 0.087211, 0.181930, 0.446340, 1.166150", \
                  "0.027840, 0.035340, 0.050860, 0.087240, 0.181930, 0.446350, 1.166140", \
                  "0.027860, 0.035390, 0.050900, 0.087260, 0.181950, 0.446350, 1.166140");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_12x11_fc94cc58) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
          values ("0.162422, 0.169394, 0.175395, 0.199684, 0.223936, 0.244773, 0.268792, 0.290293, 0.330208, 0.534932, 1.072293", \
                  "0.168177, 0.175163, 0.181153, 0.205452, 0.229708, 0.250552, 0.274570, 0.296073, 0.335992, 0.540706, 1.078072", \
                  "0.182133, 0.189120, 0.195117, 0.219398, 0.243662, 0.264509, 0.288534, 0.310038, 0.349956, 0.554670, 1.092065", \
                  "0.215561, 0.222533, 0.228513, 0.252754, 0.276978, 0.297818, 0.321842, 0.343349, 0.383273, 0.587963, 1.125427", \
                  "0.294648, 0.301558, 0.307499, 0.331550, 0.355696, 0.376510, 0.400513, 0.422017, 0.461956, 0.666512, 1.204172", \
                  "0.317549, 0.324440, 0.330354, 0.354363, 0.378495, 0.399305, 0.423298, 0.444799, 0.484743, 0.689265, 1.226965", \
                  "0.340262, 0.347163, 0.353080, 0.377064, 0.401210, 0.422016, 0.446006, 0.467501, 0.507444, 0.711938, 1.249698", \
                  "0.362587, 0.369545, 0.375500, 0.399548, 0.423715, 0.444534, 0.468519, 0.490008, 0.529947, 0.734412, 1.272212", \
                  "0.384119, 0.391289, 0.397369, 0.421630, 0.445886, 0.466738, 0.490719, 0.512198, 0.552128, 0.756585, 1.294425", \
                  "0.462788, 0.470793, 0.477553, 0.503955, 0.529556, 0.551029, 0.575134, 0.596580, 0.636438, 0.840678, 1.378618", \
                  "0.614640, 0.624352, 0.632475, 0.663636, 0.692924, 0.716437, 0.741473, 0.763233, 0.803293, 1.008013, 1.545893", \
                  "0.742236, 0.753313, 0.762549, 0.797920, 0.830770, 0.856190, 0.881930, 0.903900, 0.944341, 1.149450, 1.687430");
        }
        fall_transition (garace_delay_12x11_fc94cc58) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.328365, 0.374419, 0.420473, 0.466527, 0.650743, 1.075372, 1.500000");
          index_2 ("0.000500, 0.000914, 0.001327, 0.003523, 0.006437, 0.009351, 0.013218, 0.017086, 0.024820, 0.065882, 0.174876");
          values ("0.029519, 0.033786, 0.037618, 0.054587, 0.074589, 0.091979, 0.113779, 0.135634, 0.186598, 0.450359, 1.163950", \
                  "0.029491, 0.033792, 0.037563, 0.054615, 0.074602, 0.091999, 0.113793, 0.135646, 0.186638, 0.450322, 1.163930", \
                  "0.029460, 0.033845, 0.037591, 0.054598, 0.074605, 0.091969, 0.113790, 0.135672, 0.186683, 0.450262, 1.163900", \
                  "0.029436, 0.033744, 0.037546, 0.054616, 0.074613, 0.092001, 0.113794, 0.135822, 0.186847, 0.450069, 1.163820", \
                  "0.029373, 0.033725, 0.037551, 0.054649, 0.074660, 0.091995, 0.113757, 0.136559, 0.187190, 0.449454, 1.163740", \
                  "0.029399, 0.033757, 0.037541, 0.054722, 0.074702, 0.092015, 0.113756, 0.136907, 0.187228, 0.449243, 1.163720", \
                  "0.029690, 0.034016, 0.037806, 0.054839, 0.074792, 0.092066, 0.113778, 0.137274, 0.187259, 0.449010, 1.163720", \
                  "0.030572, 0.034664, 0.038356, 0.055174, 0.075005, 0.092225, 0.113849, 0.137728, 0.187297, 0.448740, 1.163710", \
                  "0.031832, 0.035899, 0.039481, 0.055840, 0.075417, 0.092457, 0.113998, 0.138196, 0.187383, 0.448480, 1.163720", \
                  "0.037079, 0.041349, 0.045023, 0.061162, 0.079663, 0.095589, 0.116432, 0.141145, 0.188434, 0.447330, 1.163710", \
                  "0.047673, 0.052602, 0.056733, 0.073759, 0.091326, 0.105225, 0.127334, 0.149906, 0.193964, 0.446380, 1.163720", \
                  "0.056791, 0.062339, 0.066887, 0.085430, 0.102220, 0.114663, 0.136928, 0.157402, 0.198728, 0.446480, 1.163960");
        }
      }
    }
  }
}
