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
  lu_table_template (garace_constraint_11_07a5ba4c) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.032800, 0.055600, 0.087048, 0.094303, 0.117519, 0.119067, 0.182424, 0.277800, 0.500000, 1.500000");
  }
  lu_table_template (garace_constraint_11x9_b93da09e) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
    index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
  }
  lu_table_template (garace_constraint_7_9bea38f8) {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.058600, 0.103729, 0.106698, 0.107200, 0.500000, 1.500000");
  }
  lu_table_template (garace_delay_10x9_47153ba2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
    index_2 ("0.000500, 0.001304, 0.003402, 0.006138, 0.008874, 0.016010, 0.023146, 0.060374, 0.157481");
  }
  lu_table_template (garace_delay_7x7_5010d96a) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
    index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
  }
  lu_table_template (garace_delay_8x7_d31f57e1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
    index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
  }
  cell ("sky130_fd_sc_hd__dlrtp_1") {
    /* run: garace characterise --kit sky130 --corner tt_025C_1v80 --netlist extracted --cell sky130_fd_sc_hd__dlrtp_1 --jobs 2 --build build-sky130_fd_sc_hd__dlrtp_1 at e1ab3be with ngspice-45 */
    /* constraint load: 0.000500 pF on every output */
    /* pulse loads: 0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481 pF on every output */
    /* GATE high pulse width at 0.106698 ns slew is the pulse floor */
    /* GATE high pulse width at 0.107200 ns slew is the pulse floor */
    /* GATE high pulse width at 0.500000 ns slew is the pulse floor */
    /* GATE high pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.119067 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.182424 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.277800 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.500000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.500000 ns slew is the pulse floor */
    /* RESET_B recovery_falling: largest entry 0.024000 ns at [0.010000, 0.750000] set by one clock pulse during the assertion (the clock at rest gives 0.021000 ns); the pulse binds at 62 and the rest at 0 of 99 entries */
    /* RESET_B removal_falling: largest entry 0.438000 ns at [1.500000, 0.010000] set by the clock at rest (one clock pulse during the assertion gives 0.437000 ns); the pulse binds at 0 and the rest at 96 of 99 entries */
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
    leakage_power () {
      when : "!GATE&!D&!Q&!RESET_B";
      value : 0.03306100;
    }
    leakage_power () {
      when : "!GATE&!D&!Q&RESET_B";
      value : 0.03317342;
    }
    leakage_power () {
      when : "!GATE&D&!Q&RESET_B";
      value : 0.03570311;
    }
    leakage_power () {
      when : "!GATE&D&Q&RESET_B";
      value : 0.04174540;
    }
    leakage_power () {
      when : "!Q&GATE&!D&RESET_B";
      value : 0.03314942;
    }
    leakage_power () {
      when : "GATE&D&Q&RESET_B";
      value : 0.04176439;
    }
    cell_leakage_power : 0.03643279;
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.001664;
      rise_capacitance : 0.001666;
      fall_capacitance : 0.001662;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_7_9bea38f8) {
          index_1 ("0.010000, 0.058600, 0.103729, 0.106698, 0.107200, 0.500000, 1.500000");
          values ("0.181667, 0.178667, 0.177605, 0.177830, 0.178667, 0.833333, 2.500000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001655;
      rise_capacitance : 0.001657;
      fall_capacitance : 0.001654;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002060;
      rise_capacitance : 0.002058;
      fall_capacitance : 0.002062;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.500000;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (garace_constraint_11x9_b93da09e) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
          values ("-0.033000, -0.017000, -0.006000, 0.007000, 0.014000, 0.019000, 0.024000, 0.023000, 0.015000", \
                  "-0.086000, -0.071000, -0.061000, -0.048000, -0.040000, -0.035000, -0.031000, -0.031000, -0.040000", \
                  "-0.112000, -0.096000, -0.086000, -0.074000, -0.066000, -0.061000, -0.057000, -0.057000, -0.066000", \
                  "-0.133000, -0.119000, -0.109000, -0.097000, -0.089000, -0.085000, -0.081000, -0.081000, -0.090000", \
                  "-0.172000, -0.157000, -0.148000, -0.137000, -0.130000, -0.125000, -0.121000, -0.122000, -0.130000", \
                  "-0.204000, -0.190000, -0.181000, -0.171000, -0.164000, -0.160000, -0.156000, -0.157000, -0.165000", \
                  "-0.234000, -0.220000, -0.212000, -0.202000, -0.196000, -0.192000, -0.188000, -0.189000, -0.198000", \
                  "-0.261000, -0.248000, -0.240000, -0.230000, -0.225000, -0.221000, -0.218000, -0.218000, -0.227000", \
                  "-0.310000, -0.297000, -0.290000, -0.282000, -0.276000, -0.273000, -0.270000, -0.271000, -0.280000", \
                  "-0.353000, -0.342000, -0.335000, -0.328000, -0.323000, -0.320000, -0.318000, -0.319000, -0.328000", \
                  "-0.394000, -0.383000, -0.377000, -0.370000, -0.366000, -0.363000, -0.361000, -0.363000, -0.372000");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (garace_constraint_11x9_b93da09e) {
          index_1 ("0.010000, 0.132500, 0.193750, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
          index_2 ("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
          values ("0.049000, 0.033000, 0.023000, 0.010000, 0.002000, -0.003000, -0.007000, -0.006000, 0.004000", \
                  "0.104000, 0.088000, 0.078000, 0.065000, 0.057000, 0.052000, 0.048000, 0.048000, 0.059000", \
                  "0.130000, 0.114000, 0.104000, 0.091000, 0.083000, 0.078000, 0.074000, 0.075000, 0.085000", \
                  "0.154000, 0.138000, 0.128000, 0.115000, 0.107000, 0.102000, 0.098000, 0.099000, 0.109000", \
                  "0.195000, 0.179000, 0.169000, 0.156000, 0.149000, 0.144000, 0.140000, 0.140000, 0.150000", \
                  "0.230000, 0.215000, 0.205000, 0.192000, 0.184000, 0.179000, 0.175000, 0.176000, 0.186000", \
                  "0.262000, 0.247000, 0.237000, 0.225000, 0.217000, 0.212000, 0.208000, 0.209000, 0.219000", \
                  "0.292000, 0.277000, 0.267000, 0.254000, 0.247000, 0.242000, 0.238000, 0.239000, 0.249000", \
                  "0.346000, 0.330000, 0.321000, 0.308000, 0.301000, 0.296000, 0.292000, 0.293000, 0.303000", \
                  "0.394000, 0.379000, 0.369000, 0.356000, 0.349000, 0.344000, 0.341000, 0.342000, 0.352000", \
                  "0.438000, 0.423000, 0.413000, 0.401000, 0.394000, 0.389000, 0.386000, 0.387000, 0.397000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_11_07a5ba4c) {
          index_1 ("0.010000, 0.032800, 0.055600, 0.087048, 0.094303, 0.117519, 0.119067, 0.182424, 0.277800, 0.500000, 1.500000");
          values ("0.100667, 0.115667, 0.135667, 0.166080, 0.173172, 0.196865, 0.198445, 0.304040, 0.463000, 0.833333, 2.500000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.157481;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_8x7_d31f57e1) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.283318, 0.291344, 0.309543, 0.352022, 0.458500, 0.733288, 1.448243", \
                  "0.287968, 0.295995, 0.314194, 0.356678, 0.463150, 0.737934, 1.452892", \
                  "0.298280, 0.306308, 0.324506, 0.366986, 0.473464, 0.748252, 1.463205", \
                  "0.319693, 0.327718, 0.345913, 0.388393, 0.494869, 0.769658, 1.484607", \
                  "0.351748, 0.359774, 0.377974, 0.420455, 0.526932, 0.801719, 1.516672", \
                  "0.390919, 0.398947, 0.417145, 0.459626, 0.566100, 0.840889, 1.555838", \
                  "0.413768, 0.421797, 0.440000, 0.482479, 0.588952, 0.863739, 1.578695", \
                  "0.425387, 0.433416, 0.451619, 0.494096, 0.600569, 0.875355, 1.590310");
        }
        cell_fall (garace_delay_8x7_d31f57e1) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.221025, 0.226346, 0.237357, 0.259521, 0.307992, 0.427977, 0.739537", \
                  "0.225739, 0.231037, 0.242049, 0.264212, 0.312684, 0.432666, 0.744256", \
                  "0.236765, 0.242056, 0.253068, 0.275234, 0.323706, 0.443698, 0.755327", \
                  "0.259231, 0.264547, 0.275544, 0.297708, 0.346180, 0.466168, 0.777868", \
                  "0.290864, 0.296165, 0.307176, 0.329343, 0.377816, 0.497806, 0.809606", \
                  "0.327869, 0.333189, 0.344199, 0.366359, 0.414829, 0.534819, 0.846659", \
                  "0.347072, 0.352422, 0.363413, 0.385582, 0.434062, 0.554043, 0.865892", \
                  "0.354270, 0.359610, 0.370620, 0.392790, 0.441260, 0.561250, 0.873100");
        }
        rise_transition (garace_delay_8x7_d31f57e1) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.026595, 0.034424, 0.054752, 0.109552, 0.257640, 0.647571, 1.665960", \
                  "0.026649, 0.034435, 0.054743, 0.109571, 0.257641, 0.647572, 1.665950", \
                  "0.026551, 0.034423, 0.054765, 0.109555, 0.257641, 0.647572, 1.665960", \
                  "0.026587, 0.034422, 0.054766, 0.109554, 0.257641, 0.647571, 1.665960", \
                  "0.026573, 0.034421, 0.054747, 0.109565, 0.257641, 0.647572, 1.665950", \
                  "0.026601, 0.034418, 0.054770, 0.109573, 0.257643, 0.647573, 1.665950", \
                  "0.026629, 0.034512, 0.054790, 0.109557, 0.257643, 0.647570, 1.665960", \
                  "0.026590, 0.034465, 0.054779, 0.109580, 0.257645, 0.647571, 1.665960");
        }
        fall_transition (garace_delay_8x7_d31f57e1) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.016942, 0.020634, 0.029326, 0.050752, 0.107258, 0.261910, 0.671730", \
                  "0.016926, 0.020598, 0.029338, 0.050730, 0.107237, 0.261920, 0.671740", \
                  "0.016908, 0.020598, 0.029338, 0.050732, 0.107247, 0.261910, 0.671730", \
                  "0.016879, 0.020626, 0.029344, 0.050694, 0.107239, 0.261910, 0.671740", \
                  "0.016878, 0.020603, 0.029344, 0.050707, 0.107250, 0.261910, 0.671740", \
                  "0.016960, 0.020650, 0.029330, 0.050730, 0.107260, 0.261910, 0.671740", \
                  "0.016950, 0.020690, 0.029390, 0.050710, 0.107250, 0.261920, 0.671740", \
                  "0.016970, 0.020670, 0.029360, 0.050770, 0.107270, 0.261910, 0.671730");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (garace_delay_7x7_5010d96a) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.303634, 0.311664, 0.329881, 0.372396, 0.478946, 0.753887, 1.469073", \
                  "0.308170, 0.316204, 0.334417, 0.376931, 0.483481, 0.758412, 1.473612", \
                  "0.318499, 0.326530, 0.344743, 0.387253, 0.493802, 0.768732, 1.483915", \
                  "0.335497, 0.343530, 0.361750, 0.404258, 0.510800, 0.785731, 1.500907", \
                  "0.356840, 0.364871, 0.383089, 0.425599, 0.532137, 0.807066, 1.522262", \
                  "0.376800, 0.384832, 0.403043, 0.445546, 0.552079, 0.827002, 1.542198", \
                  "0.377625, 0.385654, 0.403868, 0.446364, 0.552878, 0.827768, 1.542930");
        }
        cell_fall (garace_delay_7x7_5010d96a) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.191974, 0.197205, 0.208113, 0.230215, 0.278684, 0.398704, 0.707567", \
                  "0.197240, 0.202455, 0.213351, 0.235455, 0.283923, 0.403946, 0.712903", \
                  "0.210543, 0.215776, 0.226667, 0.248771, 0.297238, 0.417261, 0.726450", \
                  "0.242074, 0.247307, 0.258208, 0.280308, 0.328774, 0.448800, 0.758473", \
                  "0.300794, 0.306018, 0.316907, 0.339014, 0.387487, 0.507523, 0.818023", \
                  "0.396479, 0.401715, 0.412606, 0.434723, 0.483198, 0.603237, 0.914677", \
                  "0.554620, 0.559860, 0.570770, 0.592900, 0.641390, 0.761430, 1.073340");
        }
        rise_transition (garace_delay_7x7_5010d96a) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.026545, 0.034441, 0.054745, 0.109556, 0.257645, 0.647571, 1.665950", \
                  "0.026594, 0.034417, 0.054740, 0.109557, 0.257643, 0.647572, 1.665960", \
                  "0.026563, 0.034411, 0.054746, 0.109552, 0.257647, 0.647569, 1.665960", \
                  "0.026648, 0.034458, 0.054754, 0.109569, 0.257643, 0.647569, 1.665950", \
                  "0.026545, 0.034471, 0.054745, 0.109554, 0.257649, 0.647571, 1.665950", \
                  "0.026582, 0.034434, 0.054774, 0.109555, 0.257643, 0.647571, 1.665950", \
                  "0.026567, 0.034521, 0.054783, 0.109557, 0.257648, 0.647571, 1.665950");
        }
        fall_transition (garace_delay_7x7_5010d96a) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.008874, 0.023146, 0.060374, 0.157481");
          values ("0.016558, 0.020289, 0.029068, 0.050600, 0.107220, 0.261913, 0.671740", \
                  "0.016505, 0.020228, 0.029056, 0.050583, 0.107203, 0.261910, 0.671740", \
                  "0.016449, 0.020301, 0.029104, 0.050554, 0.107195, 0.261907, 0.671740", \
                  "0.016596, 0.020294, 0.029085, 0.050595, 0.107206, 0.261918, 0.671740", \
                  "0.016541, 0.020271, 0.029118, 0.050561, 0.107200, 0.261910, 0.671730", \
                  "0.016469, 0.020334, 0.029166, 0.050574, 0.107203, 0.261920, 0.671740", \
                  "0.016740, 0.020320, 0.029230, 0.050630, 0.107230, 0.261920, 0.671730");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_rise (garace_delay_10x9_47153ba2) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.006138, 0.008874, 0.016010, 0.023146, 0.060374, 0.157481");
          values ("0.081654, 0.089410, 0.107273, 0.128770, 0.149594, 0.202947, 0.255839, 0.530348, 1.245207", \
                  "0.085660, 0.093404, 0.111271, 0.132766, 0.153589, 0.206954, 0.259852, 0.534369, 1.249223", \
                  "0.093611, 0.101350, 0.119190, 0.140650, 0.161461, 0.214825, 0.267740, 0.542299, 1.257160", \
                  "0.110781, 0.118560, 0.136375, 0.157794, 0.178579, 0.231947, 0.284893, 0.559573, 1.274503", \
                  "0.126813, 0.134859, 0.153065, 0.174699, 0.195543, 0.248911, 0.301866, 0.576640, 1.291650", \
                  "0.139658, 0.147950, 0.166477, 0.188258, 0.209197, 0.262749, 0.315716, 0.590543, 1.305623", \
                  "0.161051, 0.169950, 0.189278, 0.211456, 0.232524, 0.286137, 0.339246, 0.614300, 1.329480", \
                  "0.175014, 0.184583, 0.204777, 0.227412, 0.248658, 0.302337, 0.355423, 0.630727, 1.345957", \
                  "0.191397, 0.202561, 0.225014, 0.248886, 0.270654, 0.324660, 0.377730, 0.652980, 1.368560", \
                  "0.195250, 0.207890, 0.232740, 0.258080, 0.280520, 0.335050, 0.388160, 0.663300, 1.379110");
        }
        cell_fall (garace_delay_10x9_47153ba2) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.006138, 0.008874, 0.016010, 0.023146, 0.060374, 0.157481");
          values ("0.082011, 0.087487, 0.098841, 0.110921, 0.121738, 0.147808, 0.172076, 0.292183, 0.603933", \
                  "0.087605, 0.093071, 0.104434, 0.116514, 0.127331, 0.153403, 0.177671, 0.297782, 0.609532", \
                  "0.101039, 0.106498, 0.117835, 0.129924, 0.140745, 0.166828, 0.191100, 0.311215, 0.622965", \
                  "0.133042, 0.138476, 0.149786, 0.161870, 0.172715, 0.198835, 0.223117, 0.343267, 0.655057", \
                  "0.168979, 0.174611, 0.186131, 0.198336, 0.209247, 0.235438, 0.259718, 0.379890, 0.691700", \
                  "0.200294, 0.206472, 0.218828, 0.231583, 0.242829, 0.269286, 0.293547, 0.413692, 0.725502", \
                  "0.260562, 0.267915, 0.282167, 0.296272, 0.308386, 0.335976, 0.360442, 0.480615, 0.792385", \
                  "0.311094, 0.319456, 0.335469, 0.350967, 0.363983, 0.392584, 0.417175, 0.537458, 0.849228", \
                  "0.408504, 0.418656, 0.437932, 0.456316, 0.471458, 0.502275, 0.527105, 0.647145, 0.959165", \
                  "0.491312, 0.502851, 0.524660, 0.545420, 0.562420, 0.595200, 0.620230, 0.741664, 1.054230");
        }
        rise_transition (garace_delay_10x9_47153ba2) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.006138, 0.008874, 0.016010, 0.023146, 0.060374, 0.157481");
          values ("0.024800, 0.032734, 0.053327, 0.080780, 0.108764, 0.182803, 0.257367, 0.647521, 1.665950", \
                  "0.024849, 0.032721, 0.053327, 0.080786, 0.108763, 0.182811, 0.257365, 0.647515, 1.665950", \
                  "0.024808, 0.032803, 0.053373, 0.080801, 0.108763, 0.182799, 0.257362, 0.647512, 1.665950", \
                  "0.025323, 0.033110, 0.053539, 0.080903, 0.108833, 0.182819, 0.257362, 0.647520, 1.665950", \
                  "0.026577, 0.034481, 0.054711, 0.081720, 0.109388, 0.183004, 0.257413, 0.647510, 1.665950", \
                  "0.027778, 0.035653, 0.055631, 0.082492, 0.110061, 0.183421, 0.257696, 0.647510, 1.665950", \
                  "0.030861, 0.038436, 0.057927, 0.084134, 0.111257, 0.184188, 0.258277, 0.647750, 1.665950", \
                  "0.034042, 0.041461, 0.060376, 0.085922, 0.112560, 0.184768, 0.258658, 0.648040, 1.665950", \
                  "0.040991, 0.048498, 0.066469, 0.090604, 0.116067, 0.186480, 0.259520, 0.648500, 1.666320", \
                  "0.047030, 0.054970, 0.072850, 0.095840, 0.120190, 0.188670, 0.260760, 0.648670, 1.666620");
        }
        fall_transition (garace_delay_10x9_47153ba2) {
          index_1 ("0.010000, 0.023051, 0.053133, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.075371, 1.500000");
          index_2 ("0.000500, 0.001304, 0.003402, 0.006138, 0.008874, 0.016010, 0.023146, 0.060374, 0.157481");
          values ("0.017654, 0.021343, 0.030331, 0.041532, 0.052751, 0.081087, 0.109335, 0.262102, 0.671900", \
                  "0.017542, 0.021337, 0.030282, 0.041513, 0.052727, 0.081108, 0.109322, 0.262095, 0.671890", \
                  "0.017579, 0.021371, 0.030355, 0.041523, 0.052735, 0.081081, 0.109323, 0.262096, 0.671900", \
                  "0.017745, 0.021485, 0.030412, 0.041613, 0.052781, 0.081074, 0.109296, 0.262104, 0.671900", \
                  "0.019058, 0.022648, 0.031203, 0.042144, 0.053171, 0.081243, 0.109342, 0.262122, 0.671910", \
                  "0.021683, 0.025224, 0.033569, 0.044212, 0.054784, 0.082061, 0.109720, 0.262212, 0.671930", \
                  "0.026749, 0.030655, 0.039003, 0.049276, 0.059379, 0.085099, 0.111736, 0.263030, 0.671990", \
                  "0.031103, 0.035445, 0.044109, 0.054301, 0.063836, 0.087975, 0.113488, 0.264123, 0.672260", \
                  "0.039388, 0.044431, 0.054242, 0.064989, 0.073559, 0.094370, 0.119483, 0.266209, 0.673270", \
                  "0.046000, 0.051692, 0.062550, 0.074020, 0.081890, 0.101804, 0.125837, 0.268353, 0.674020");
        }
      }
    }
  }
}
