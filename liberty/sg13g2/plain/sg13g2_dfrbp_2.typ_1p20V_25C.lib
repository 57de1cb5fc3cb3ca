library ("garace_sg13g2_typ_1p20V_25C") {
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
  current_unit : "1uA";
  leakage_power_unit : "1pW";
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
  nom_voltage : 1.200000;
  nom_temperature : 25.000000;
  operating_conditions ("typ_1p20V_25C") {
    process : 1.000000;
    voltage : 1.200000;
    temperature : 25.000000;
  }
  default_operating_conditions : "typ_1p20V_25C";
  voltage_map ("VDD", 1.200000);
  voltage_map ("VSS", 0.000000);
  lu_table_template (garace_constraint_13x11_66d44b30) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.018600, 0.143040, 0.267480, 0.391920, 0.516360, 0.609690, 0.703020, 0.889680, 1.263000, 1.574100, 1.885200, 2.196300, 2.507400");
    index_2 ("0.018600, 0.080820, 0.143040, 0.205260, 0.267480, 0.516360, 0.703020, 0.889680, 1.263000, 1.885200, 2.507400");
  }
  lu_table_template (garace_constraint_14x13_f863d402) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.018600, 0.080820, 0.143040, 0.267480, 0.391920, 0.516360, 0.703020, 0.889680, 1.076340, 1.263000, 1.574100, 1.885200, 2.196300, 2.507400");
    index_2 ("0.018600, 0.080820, 0.143040, 0.205260, 0.267480, 0.391920, 0.516360, 0.703020, 0.889680, 1.263000, 1.574100, 1.885200, 2.507400");
  }
  lu_table_template (garace_constraint_6_2f70114e) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.068400, 0.124585, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_constraint_7_ee16d98d) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.054300, 0.088244, 0.090000, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_constraint_8_f3949ac4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.052200, 0.085800, 0.094200, 0.301080, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_delay_18x11_4c58215a) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
    index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
  }
  lu_table_template (garace_delay_8x10_f1473f25) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 2.507400");
    index_2 ("0.001000, 0.006725, 0.012450, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
  }
  cell ("sg13g2_dfrbp_2") {
    /* run: garace characterise --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_dfrbp_2 --jobs 8 at 755891d-dirty with ngspice-45 */
    /* CLK high pulse width at 0.09420000000019818 ns slew is the pulse floor */
    /* CLK high pulse width at 0.3010800000000288 ns slew is the pulse floor */
    /* CLK high pulse width at 0.51636 ns slew is the pulse floor */
    /* CLK high pulse width at 1.263 ns slew is the pulse floor */
    /* CLK high pulse width at 2.5074 ns slew is the pulse floor */
    /* CLK low pulse width at 0.09000000000040076 ns slew is the pulse floor */
    /* CLK low pulse width at 0.51636 ns slew is the pulse floor */
    /* CLK low pulse width at 1.263 ns slew is the pulse floor */
    /* CLK low pulse width at 2.5074 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.51636 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.263 ns slew is the pulse floor */
    /* RESET_B low pulse width at 2.5074 ns slew is the pulse floor */
    area : 54.432000;
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK&!D&!Q&!RESET_B";
      value : 568.782000;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 563.240400;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 661.966800;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 651.560400;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 542.149200;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 646.144800;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 644.784000;
    }
    cell_leakage_power : 611.232514;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.003749;
      rise_capacitance : 0.003758;
      fall_capacitance : 0.003741;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.507400;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (garace_constraint_8_f3949ac4) {
          index_1 ("0.018600, 0.052200, 0.085800, 0.094200, 0.301080, 0.516360, 1.263000, 2.507400");
          values ("0.143000, 0.147000, 0.154250, 0.157000, 0.501800, 0.860600, 2.105000, 4.179000");
        }
        fall_constraint (garace_constraint_7_ee16d98d) {
          index_1 ("0.018600, 0.054300, 0.088244, 0.090000, 0.516360, 1.263000, 2.507400");
          values ("0.150000, 0.148000, 0.148747, 0.150000, 0.860600, 2.105000, 4.179000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001715;
      rise_capacitance : 0.001719;
      fall_capacitance : 0.001712;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.507400;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.003790;
      rise_capacitance : 0.003781;
      fall_capacitance : 0.003800;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.507400;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (garace_constraint_14x13_f863d402) {
          index_1 ("0.018600, 0.080820, 0.143040, 0.267480, 0.391920, 0.516360, 0.703020, 0.889680, 1.076340, 1.263000, 1.574100, 1.885200, 2.196300, 2.507400");
          index_2 ("0.018600, 0.080820, 0.143040, 0.205260, 0.267480, 0.391920, 0.516360, 0.703020, 0.889680, 1.263000, 1.574100, 1.885200, 2.507400");
          values ("0.126000, 0.103000, 0.091000, 0.082000, 0.075000, 0.064000, 0.055000, 0.043000, 0.033000, 0.015000, 0.003000, -0.008000, -0.026000", \
                  "0.150000, 0.126000, 0.114000, 0.105000, 0.099000, 0.087000, 0.078000, 0.066000, 0.056000, 0.038000, 0.026000, 0.015000, -0.004000", \
                  "0.171000, 0.148000, 0.136000, 0.127000, 0.120000, 0.109000, 0.099000, 0.087000, 0.077000, 0.059000, 0.047000, 0.036000, 0.017000", \
                  "0.212000, 0.189000, 0.176000, 0.167000, 0.159000, 0.148000, 0.138000, 0.126000, 0.115000, 0.097000, 0.084000, 0.073000, 0.055000", \
                  "0.248000, 0.225000, 0.211000, 0.201000, 0.193000, 0.181000, 0.171000, 0.158000, 0.147000, 0.129000, 0.116000, 0.105000, 0.086000", \
                  "0.280000, 0.256000, 0.242000, 0.231000, 0.223000, 0.210000, 0.199000, 0.186000, 0.175000, 0.156000, 0.143000, 0.132000, 0.113000", \
                  "0.322000, 0.298000, 0.282000, 0.271000, 0.262000, 0.249000, 0.237000, 0.223000, 0.212000, 0.192000, 0.179000, 0.168000, 0.148000", \
                  "0.360000, 0.335000, 0.319000, 0.307000, 0.298000, 0.283000, 0.271000, 0.257000, 0.245000, 0.225000, 0.211000, 0.199000, 0.180000", \
                  "0.394000, 0.369000, 0.352000, 0.340000, 0.331000, 0.315000, 0.303000, 0.288000, 0.275000, 0.255000, 0.241000, 0.229000, 0.209000", \
                  "0.426000, 0.401000, 0.384000, 0.371000, 0.361000, 0.346000, 0.333000, 0.317000, 0.304000, 0.283000, 0.269000, 0.256000, 0.236000", \
                  "0.475000, 0.450000, 0.432000, 0.419000, 0.409000, 0.392000, 0.379000, 0.363000, 0.349000, 0.327000, 0.312000, 0.300000, 0.279000", \
                  "0.521000, 0.495000, 0.477000, 0.464000, 0.453000, 0.436000, 0.422000, 0.405000, 0.391000, 0.369000, 0.353000, 0.340000, 0.319000", \
                  "0.564000, 0.538000, 0.520000, 0.506000, 0.495000, 0.477000, 0.463000, 0.445000, 0.431000, 0.408000, 0.392000, 0.379000, 0.357000", \
                  "0.605000, 0.578000, 0.560000, 0.546000, 0.534000, 0.516000, 0.501000, 0.484000, 0.469000, 0.445000, 0.429000, 0.415000, 0.393000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (garace_constraint_13x11_66d44b30) {
          index_1 ("0.018600, 0.143040, 0.267480, 0.391920, 0.516360, 0.609690, 0.703020, 0.889680, 1.263000, 1.574100, 1.885200, 2.196300, 2.507400");
          index_2 ("0.018600, 0.080820, 0.143040, 0.205260, 0.267480, 0.516360, 0.703020, 0.889680, 1.263000, 1.885200, 2.507400");
          values ("-0.103000, -0.084000, -0.074000, -0.066000, -0.060000, -0.043000, -0.032000, -0.023000, -0.007000, 0.013000, 0.031000", \
                  "-0.148000, -0.129000, -0.118000, -0.111000, -0.105000, -0.086000, -0.076000, -0.067000, -0.051000, -0.030000, -0.013000", \
                  "-0.188000, -0.169000, -0.158000, -0.150000, -0.143000, -0.124000, -0.114000, -0.104000, -0.089000, -0.068000, -0.050000", \
                  "-0.222000, -0.202000, -0.191000, -0.182000, -0.176000, -0.156000, -0.145000, -0.136000, -0.120000, -0.099000, -0.082000", \
                  "-0.252000, -0.231000, -0.219000, -0.211000, -0.204000, -0.184000, -0.172000, -0.163000, -0.147000, -0.126000, -0.108000", \
                  "-0.272000, -0.251000, -0.239000, -0.230000, -0.223000, -0.202000, -0.191000, -0.181000, -0.165000, -0.144000, -0.127000", \
                  "-0.291000, -0.270000, -0.257000, -0.248000, -0.241000, -0.220000, -0.208000, -0.198000, -0.182000, -0.161000, -0.143000", \
                  "-0.325000, -0.304000, -0.291000, -0.281000, -0.274000, -0.252000, -0.240000, -0.230000, -0.214000, -0.192000, -0.174000", \
                  "-0.385000, -0.364000, -0.350000, -0.340000, -0.332000, -0.310000, -0.297000, -0.287000, -0.270000, -0.248000, -0.230000", \
                  "-0.429000, -0.408000, -0.394000, -0.384000, -0.376000, -0.353000, -0.340000, -0.330000, -0.313000, -0.290000, -0.272000", \
                  "-0.470000, -0.449000, -0.435000, -0.425000, -0.416000, -0.393000, -0.380000, -0.370000, -0.352000, -0.330000, -0.311000", \
                  "-0.508000, -0.486000, -0.473000, -0.462000, -0.454000, -0.431000, -0.418000, -0.407000, -0.390000, -0.367000, -0.349000", \
                  "-0.543000, -0.522000, -0.508000, -0.498000, -0.490000, -0.466000, -0.453000, -0.443000, -0.425000, -0.402000, -0.384000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_6_2f70114e) {
          index_1 ("0.018600, 0.068400, 0.124585, 0.516360, 1.263000, 2.507400");
          values ("0.114000, 0.158000, 0.209641, 0.860600, 2.105000, 4.179000");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.600000;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.220030, 0.227290, 0.232540, 0.238470, 0.245100, 0.274220, 0.316080, 0.386410, 0.504800, 0.702700, 1.032700", \
                  "0.237410, 0.244800, 0.249920, 0.255920, 0.262460, 0.291610, 0.333470, 0.403820, 0.522200, 0.720100, 1.050200", \
                  "0.253710, 0.261070, 0.266280, 0.272250, 0.278860, 0.307980, 0.349850, 0.420190, 0.538600, 0.736500, 1.066500", \
                  "0.280820, 0.288010, 0.293250, 0.299170, 0.305820, 0.334950, 0.376810, 0.447150, 0.565600, 0.763500, 1.093500", \
                  "0.302210, 0.309590, 0.314780, 0.320780, 0.327390, 0.356500, 0.398380, 0.468720, 0.587200, 0.785000, 1.115100", \
                  "0.311770, 0.319140, 0.324270, 0.330280, 0.336820, 0.365970, 0.407850, 0.478200, 0.596650, 0.794550, 1.124650", \
                  "0.320720, 0.327950, 0.333180, 0.339100, 0.345760, 0.374890, 0.416750, 0.487090, 0.605600, 0.803400, 1.133500", \
                  "0.328835, 0.336245, 0.341395, 0.347385, 0.353955, 0.383045, 0.424925, 0.495265, 0.613725, 0.811625, 1.141725", \
                  "0.336840, 0.344060, 0.349240, 0.355210, 0.361850, 0.391020, 0.432870, 0.503230, 0.621650, 0.819550, 1.149650", \
                  "0.344205, 0.351585, 0.356835, 0.362755, 0.369375, 0.398505, 0.440385, 0.510745, 0.629175, 0.827075, 1.157175", \
                  "0.351540, 0.358730, 0.363990, 0.369920, 0.376570, 0.405640, 0.447540, 0.517900, 0.636400, 0.834300, 1.164300", \
                  "0.364870, 0.372190, 0.377450, 0.383410, 0.390040, 0.419160, 0.461020, 0.531350, 0.649850, 0.847750, 1.177850", \
                  "0.377320, 0.384750, 0.389940, 0.395960, 0.402560, 0.431640, 0.473540, 0.543900, 0.662400, 0.860300, 1.190400", \
                  "0.420860, 0.428170, 0.433440, 0.439400, 0.446030, 0.475120, 0.516980, 0.587300, 0.705800, 0.903700, 1.233800", \
                  "0.430545, 0.437915, 0.443075, 0.449075, 0.455635, 0.484755, 0.526585, 0.596975, 0.715475, 0.913275, 1.243475", \
                  "0.439740, 0.447130, 0.452380, 0.458350, 0.464950, 0.494020, 0.535870, 0.606250, 0.724650, 0.922550, 1.252750", \
                  "0.457410, 0.464800, 0.469940, 0.475950, 0.482460, 0.511560, 0.553400, 0.623800, 0.742200, 0.940100, 1.270300", \
                  "0.569800, 0.576810, 0.581690, 0.587510, 0.593940, 0.622800, 0.664400, 0.734700, 0.853100, 1.051000, 1.381100");
        }
        cell_fall (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.187010, 0.194680, 0.200860, 0.207060, 0.213340, 0.238300, 0.272300, 0.328700, 0.423200, 0.580900, 0.843800", \
                  "0.204620, 0.212110, 0.218260, 0.224500, 0.230740, 0.255700, 0.289800, 0.346100, 0.440700, 0.598300, 0.861200", \
                  "0.220900, 0.228580, 0.234710, 0.240940, 0.247200, 0.272200, 0.306200, 0.362600, 0.457100, 0.614800, 0.877600", \
                  "0.247600, 0.255240, 0.261440, 0.267630, 0.273920, 0.298900, 0.332900, 0.389300, 0.483800, 0.641500, 0.904300", \
                  "0.268590, 0.276140, 0.282220, 0.288480, 0.294750, 0.319750, 0.353750, 0.410150, 0.504650, 0.662350, 0.925150", \
                  "0.277755, 0.285275, 0.291445, 0.297625, 0.303925, 0.328925, 0.362925, 0.419325, 0.513825, 0.671525, 0.934325", \
                  "0.285980, 0.293630, 0.299830, 0.306000, 0.312300, 0.337300, 0.371300, 0.427700, 0.522300, 0.679900, 0.942800", \
                  "0.294017, 0.301678, 0.307838, 0.314038, 0.320237, 0.345337, 0.379338, 0.435737, 0.530238, 0.687937, 0.950738", \
                  "0.301485, 0.309175, 0.315275, 0.321475, 0.327775, 0.352775, 0.386775, 0.443175, 0.537775, 0.695375, 0.958275", \
                  "0.308743, 0.316212, 0.322412, 0.328612, 0.334813, 0.359812, 0.393913, 0.450312, 0.544813, 0.702513, 0.965313", \
                  "0.315250, 0.322950, 0.329050, 0.335350, 0.341550, 0.366550, 0.400550, 0.456950, 0.551550, 0.709150, 0.972050", \
                  "0.327925, 0.335425, 0.341525, 0.347825, 0.354025, 0.379025, 0.413025, 0.469425, 0.563925, 0.721625, 0.984525", \
                  "0.339300, 0.346900, 0.353100, 0.359200, 0.365500, 0.390500, 0.424500, 0.480900, 0.575500, 0.733100, 0.996000", \
                  "0.377850, 0.385550, 0.391750, 0.397950, 0.404150, 0.429150, 0.463250, 0.519650, 0.614150, 0.771750, 1.034650", \
                  "0.386362, 0.393862, 0.400062, 0.406262, 0.412562, 0.437462, 0.471563, 0.527962, 0.622462, 0.780163, 1.042963", \
                  "0.394375, 0.401875, 0.407975, 0.414275, 0.420475, 0.445475, 0.479475, 0.535875, 0.630475, 0.788075, 1.050975", \
                  "0.409100, 0.416700, 0.422900, 0.429100, 0.435400, 0.460400, 0.494400, 0.550800, 0.645300, 0.803000, 1.065800", \
                  "0.498900, 0.506500, 0.512600, 0.518900, 0.525100, 0.550100, 0.584100, 0.640500, 0.735000, 0.892700, 1.155600");
        }
        rise_transition (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.021600, 0.032580, 0.041280, 0.050410, 0.060110, 0.103170, 0.164610, 0.267340, 0.439700, 0.727300, 1.206800", \
                  "0.022580, 0.032810, 0.041250, 0.049900, 0.060050, 0.103220, 0.164700, 0.267370, 0.439700, 0.727300, 1.206800", \
                  "0.022060, 0.032500, 0.041070, 0.050350, 0.060190, 0.103120, 0.164650, 0.267370, 0.439700, 0.727300, 1.206900", \
                  "0.021660, 0.032820, 0.041410, 0.050400, 0.059970, 0.103200, 0.164600, 0.267320, 0.439800, 0.727400, 1.206900", \
                  "0.022270, 0.032450, 0.040900, 0.050270, 0.060220, 0.103080, 0.164670, 0.267380, 0.439800, 0.727400, 1.206900", \
                  "0.022600, 0.032810, 0.041220, 0.049850, 0.060090, 0.103210, 0.164690, 0.267370, 0.439700, 0.727300, 1.206900", \
                  "0.021820, 0.032860, 0.041430, 0.050370, 0.059890, 0.103210, 0.164620, 0.267310, 0.439700, 0.727400, 1.206900", \
                  "0.022110, 0.032290, 0.040840, 0.050220, 0.060230, 0.103130, 0.164680, 0.267370, 0.439800, 0.727300, 1.206800", \
                  "0.021000, 0.032700, 0.041340, 0.050270, 0.059780, 0.103240, 0.164670, 0.267310, 0.439700, 0.727400, 1.206900", \
                  "0.022260, 0.032700, 0.041010, 0.050320, 0.060080, 0.103040, 0.164670, 0.267340, 0.439700, 0.727400, 1.206900", \
                  "0.021720, 0.032840, 0.041440, 0.050420, 0.059880, 0.103210, 0.164650, 0.267310, 0.439800, 0.727400, 1.206900", \
                  "0.021840, 0.032520, 0.041250, 0.050410, 0.060160, 0.103140, 0.164600, 0.267300, 0.439800, 0.727300, 1.206900", \
                  "0.022530, 0.032530, 0.040850, 0.050140, 0.059860, 0.103150, 0.164650, 0.267300, 0.439800, 0.727400, 1.206800", \
                  "0.021840, 0.032590, 0.041300, 0.050440, 0.060180, 0.103180, 0.164630, 0.267400, 0.439800, 0.727400, 1.206900", \
                  "0.022590, 0.032980, 0.041420, 0.050120, 0.059990, 0.103240, 0.164690, 0.267300, 0.439800, 0.727400, 1.206900", \
                  "0.022320, 0.032580, 0.041400, 0.050350, 0.060260, 0.103110, 0.164670, 0.267300, 0.439700, 0.727400, 1.206900", \
                  "0.022710, 0.032890, 0.041270, 0.049890, 0.060170, 0.103230, 0.164710, 0.267300, 0.439700, 0.727400, 1.206900", \
                  "0.023050, 0.033500, 0.041900, 0.050540, 0.060230, 0.103400, 0.164700, 0.267300, 0.439800, 0.727400, 1.206800");
        }
        fall_transition (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.019070, 0.026720, 0.034110, 0.041340, 0.048650, 0.080400, 0.125600, 0.201600, 0.329500, 0.543100, 0.899200", \
                  "0.017920, 0.027150, 0.034080, 0.041250, 0.048890, 0.080600, 0.125700, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.019270, 0.026820, 0.034130, 0.041410, 0.048800, 0.080400, 0.125600, 0.201600, 0.329500, 0.543100, 0.899200", \
                  "0.018680, 0.026690, 0.034030, 0.041210, 0.048540, 0.080500, 0.125600, 0.201500, 0.329600, 0.543200, 0.899300", \
                  "0.019130, 0.027200, 0.034050, 0.041440, 0.048900, 0.080600, 0.125700, 0.201700, 0.329600, 0.543100, 0.899300", \
                  "0.017910, 0.026900, 0.033980, 0.041100, 0.048800, 0.080500, 0.125700, 0.201600, 0.329500, 0.543100, 0.899200", \
                  "0.018480, 0.026710, 0.033990, 0.041300, 0.048700, 0.080400, 0.125500, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.018870, 0.026090, 0.034100, 0.041400, 0.048800, 0.080500, 0.125600, 0.201600, 0.329500, 0.543100, 0.899200", \
                  "0.019210, 0.026700, 0.034100, 0.041000, 0.048600, 0.080500, 0.125600, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.018320, 0.027200, 0.034000, 0.041200, 0.049000, 0.080600, 0.125700, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.019300, 0.027000, 0.034100, 0.041500, 0.048900, 0.080400, 0.125600, 0.201600, 0.329500, 0.543200, 0.899300", \
                  "0.018200, 0.027200, 0.034100, 0.041300, 0.048900, 0.080600, 0.125600, 0.201600, 0.329500, 0.543200, 0.899300", \
                  "0.018300, 0.026600, 0.034000, 0.041100, 0.048600, 0.080500, 0.125600, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.019200, 0.026700, 0.034100, 0.041400, 0.048700, 0.080300, 0.125600, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.017900, 0.026600, 0.033900, 0.041000, 0.048700, 0.080500, 0.125700, 0.201600, 0.329500, 0.543100, 0.899200", \
                  "0.018400, 0.027200, 0.034100, 0.041400, 0.048900, 0.080600, 0.125700, 0.201600, 0.329600, 0.543200, 0.899300", \
                  "0.019100, 0.026700, 0.034100, 0.041300, 0.048600, 0.080400, 0.125600, 0.201600, 0.329500, 0.543000, 0.899200", \
                  "0.019000, 0.027200, 0.033900, 0.041400, 0.048900, 0.080500, 0.125600, 0.201600, 0.329500, 0.543200, 0.899300");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (garace_delay_8x10_f1473f25) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.283440, 0.288160, 0.292480, 0.303410, 0.327400, 0.361000, 0.417200, 0.511700, 0.669300, 0.932100", \
                  "0.317220, 0.321880, 0.326220, 0.337140, 0.361200, 0.394800, 0.450900, 0.545400, 0.703000, 0.965900", \
                  "0.345910, 0.350830, 0.355030, 0.365980, 0.390000, 0.423600, 0.479800, 0.574200, 0.731900, 0.994800", \
                  "0.388890, 0.393590, 0.398980, 0.411500, 0.436540, 0.470600, 0.527100, 0.621800, 0.779600, 1.042600", \
                  "0.476900, 0.484440, 0.490590, 0.503100, 0.528160, 0.562300, 0.618800, 0.713500, 0.871400, 1.134400", \
                  "0.546140, 0.553630, 0.559720, 0.572220, 0.597300, 0.631400, 0.688000, 0.782700, 0.940600, 1.203700", \
                  "0.603340, 0.610570, 0.616730, 0.629210, 0.654200, 0.688400, 0.745000, 0.839700, 0.997600, 1.260800", \
                  "0.771700, 0.779000, 0.785000, 0.797500, 0.822500, 0.856600, 0.913200, 1.008000, 1.166100, 1.429300");
        }
        fall_transition (garace_delay_8x10_f1473f25) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.021730, 0.030390, 0.036670, 0.050560, 0.081420, 0.126300, 0.201900, 0.329700, 0.543300, 0.899300", \
                  "0.021280, 0.030000, 0.036730, 0.050710, 0.081520, 0.126200, 0.202000, 0.329700, 0.543200, 0.899300", \
                  "0.021910, 0.030690, 0.037100, 0.050570, 0.081600, 0.126300, 0.201900, 0.329800, 0.543200, 0.899300", \
                  "0.021150, 0.030270, 0.036810, 0.050800, 0.081630, 0.126300, 0.202000, 0.329800, 0.543300, 0.899300", \
                  "0.021480, 0.030490, 0.037010, 0.050530, 0.081450, 0.126300, 0.201900, 0.329700, 0.543200, 0.899300", \
                  "0.021900, 0.030560, 0.036790, 0.050540, 0.081440, 0.126200, 0.202000, 0.329800, 0.543200, 0.899300", \
                  "0.021030, 0.029900, 0.036800, 0.050800, 0.081600, 0.126300, 0.202000, 0.329700, 0.543200, 0.899300", \
                  "0.022100, 0.030800, 0.037200, 0.050500, 0.081600, 0.126300, 0.202000, 0.329700, 0.543200, 0.899300");
        }
      }
    }
    pin ("Q_N") {
      direction : output;
      function : "IQ_N";
      max_capacitance : 0.600000;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.124050, 0.141510, 0.154530, 0.165880, 0.176330, 0.213400, 0.258500, 0.330300, 0.449500, 0.647900, 0.978300", \
                  "0.141420, 0.158900, 0.171930, 0.183290, 0.193730, 0.230800, 0.275900, 0.347700, 0.467000, 0.665300, 0.995700", \
                  "0.157960, 0.175380, 0.188410, 0.199760, 0.210200, 0.247300, 0.292300, 0.364200, 0.483400, 0.681800, 1.012200", \
                  "0.184600, 0.202100, 0.215110, 0.226460, 0.236900, 0.274000, 0.319000, 0.390900, 0.510100, 0.708500, 1.038900", \
                  "0.205530, 0.222850, 0.235930, 0.247290, 0.257750, 0.294750, 0.339850, 0.411650, 0.530950, 0.729350, 1.059750", \
                  "0.214655, 0.232095, 0.245085, 0.256425, 0.266825, 0.303925, 0.349025, 0.420825, 0.540125, 0.738425, 1.068825", \
                  "0.223130, 0.240560, 0.253590, 0.264900, 0.275400, 0.312400, 0.357500, 0.429300, 0.548600, 0.746900, 1.077400", \
                  "0.231058, 0.248508, 0.261538, 0.272837, 0.283338, 0.320337, 0.365438, 0.437237, 0.556537, 0.754938, 1.085337", \
                  "0.238525, 0.255975, 0.268975, 0.280375, 0.290775, 0.327875, 0.372875, 0.444675, 0.563975, 0.762375, 1.092775", \
                  "0.245522, 0.263012, 0.276012, 0.287413, 0.297813, 0.334912, 0.379913, 0.451812, 0.571013, 0.769413, 1.099813", \
                  "0.252350, 0.269650, 0.282750, 0.294150, 0.304550, 0.341650, 0.386650, 0.458450, 0.577750, 0.776150, 1.106550", \
                  "0.264725, 0.282125, 0.295225, 0.306625, 0.317025, 0.354125, 0.399125, 0.470925, 0.590225, 0.788625, 1.119025", \
                  "0.276200, 0.293700, 0.306700, 0.318000, 0.328500, 0.365600, 0.410600, 0.482400, 0.601700, 0.800100, 1.130500", \
                  "0.314950, 0.332350, 0.345350, 0.356750, 0.367150, 0.404250, 0.449350, 0.521150, 0.640350, 0.838750, 1.169250", \
                  "0.323262, 0.340662, 0.353762, 0.365062, 0.375562, 0.412562, 0.457662, 0.529462, 0.648762, 0.847163, 1.177563", \
                  "0.331275, 0.348675, 0.361675, 0.372975, 0.383475, 0.420575, 0.465675, 0.537475, 0.656675, 0.855075, 1.185475", \
                  "0.346200, 0.363600, 0.376600, 0.387900, 0.398300, 0.435400, 0.480500, 0.552300, 0.671600, 0.869900, 1.200400", \
                  "0.436200, 0.453400, 0.466400, 0.477700, 0.488100, 0.525000, 0.570100, 0.641900, 0.761200, 0.959600, 1.290000");
        }
        cell_fall (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.143050, 0.164030, 0.179410, 0.192370, 0.203950, 0.242270, 0.283660, 0.344350, 0.440800, 0.599100, 0.862300", \
                  "0.160430, 0.181450, 0.196810, 0.209770, 0.221370, 0.259680, 0.301090, 0.361770, 0.458200, 0.616500, 0.879700", \
                  "0.176830, 0.197800, 0.213150, 0.226140, 0.237710, 0.276050, 0.317450, 0.378140, 0.474600, 0.632900, 0.896100", \
                  "0.203750, 0.224730, 0.240130, 0.253060, 0.264640, 0.302980, 0.344410, 0.405120, 0.501600, 0.659900, 0.923100", \
                  "0.225340, 0.246330, 0.261650, 0.274640, 0.286210, 0.324560, 0.365980, 0.426690, 0.523100, 0.681500, 0.944700", \
                  "0.234800, 0.255780, 0.271120, 0.284090, 0.295680, 0.334020, 0.375470, 0.436190, 0.532650, 0.691050, 0.954250", \
                  "0.243630, 0.264610, 0.279970, 0.292910, 0.304510, 0.342870, 0.384330, 0.445060, 0.541500, 0.699900, 0.963100", \
                  "0.251955, 0.272925, 0.288305, 0.301235, 0.312835, 0.351215, 0.392665, 0.453405, 0.549925, 0.708225, 0.971425", \
                  "0.259840, 0.280800, 0.296180, 0.309100, 0.320680, 0.359050, 0.400540, 0.461290, 0.557750, 0.716150, 0.979350", \
                  "0.267415, 0.288295, 0.303665, 0.316585, 0.328165, 0.366555, 0.408025, 0.468785, 0.565275, 0.723675, 0.986875", \
                  "0.274520, 0.295450, 0.310820, 0.323740, 0.335320, 0.373700, 0.415180, 0.475950, 0.572500, 0.730800, 0.994000", \
                  "0.288030, 0.308940, 0.324250, 0.337200, 0.348780, 0.387170, 0.428640, 0.489450, 0.585950, 0.744350, 1.007550", \
                  "0.300600, 0.321500, 0.336760, 0.349710, 0.361280, 0.399680, 0.441170, 0.501900, 0.598500, 0.756900, 1.020100", \
                  "0.343950, 0.364870, 0.380180, 0.393130, 0.404700, 0.443110, 0.484620, 0.545400, 0.642000, 0.800400, 1.063700", \
                  "0.353495, 0.374485, 0.389805, 0.402745, 0.414335, 0.452745, 0.494275, 0.555075, 0.651675, 0.810075, 1.073375", \
                  "0.362800, 0.383750, 0.399080, 0.412030, 0.423610, 0.462050, 0.503560, 0.564350, 0.660950, 0.819350, 1.082650", \
                  "0.380140, 0.401250, 0.416590, 0.429550, 0.441170, 0.479610, 0.521150, 0.582000, 0.678600, 0.837000, 1.100300", \
                  "0.488900, 0.511320, 0.527370, 0.540690, 0.552550, 0.591500, 0.633200, 0.694100, 0.790800, 0.949300, 1.212600");
        }
        rise_transition (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.024690, 0.037300, 0.048940, 0.060580, 0.071340, 0.113300, 0.171500, 0.271000, 0.442000, 0.729400, 1.209000", \
                  "0.024380, 0.037780, 0.049400, 0.060350, 0.071330, 0.113300, 0.171500, 0.271000, 0.442100, 0.729500, 1.208900", \
                  "0.024570, 0.037340, 0.049140, 0.060600, 0.071230, 0.113200, 0.171500, 0.271100, 0.442100, 0.729400, 1.208900", \
                  "0.024680, 0.037370, 0.048860, 0.060470, 0.071380, 0.113300, 0.171500, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.023900, 0.037440, 0.049140, 0.060490, 0.071100, 0.113200, 0.171500, 0.271000, 0.442100, 0.729500, 1.209000", \
                  "0.024640, 0.037250, 0.049130, 0.060300, 0.071300, 0.113200, 0.171500, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.024600, 0.037340, 0.048900, 0.060500, 0.071300, 0.113300, 0.171500, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.024640, 0.037330, 0.049100, 0.060500, 0.071200, 0.113200, 0.171500, 0.271000, 0.442100, 0.729500, 1.209000", \
                  "0.024630, 0.037400, 0.049000, 0.060600, 0.071200, 0.113400, 0.171600, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.024570, 0.037800, 0.049400, 0.060300, 0.071300, 0.113300, 0.171500, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.024700, 0.037400, 0.049300, 0.060600, 0.071100, 0.113200, 0.171500, 0.271000, 0.442100, 0.729500, 1.209000", \
                  "0.024500, 0.037800, 0.049400, 0.060400, 0.071300, 0.113300, 0.171500, 0.271000, 0.442100, 0.729500, 1.209000", \
                  "0.024700, 0.037500, 0.049000, 0.060500, 0.071500, 0.113400, 0.171600, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.024600, 0.037400, 0.049000, 0.060600, 0.071400, 0.113300, 0.171600, 0.271100, 0.442100, 0.729500, 1.208900", \
                  "0.024600, 0.037800, 0.049200, 0.060400, 0.071500, 0.113500, 0.171600, 0.271200, 0.442100, 0.729400, 1.209000", \
                  "0.024500, 0.037700, 0.049400, 0.060400, 0.071400, 0.113300, 0.171600, 0.271100, 0.442100, 0.729500, 1.208900", \
                  "0.024600, 0.037200, 0.048900, 0.060500, 0.071300, 0.113300, 0.171500, 0.271100, 0.442100, 0.729500, 1.209000", \
                  "0.024700, 0.037300, 0.049200, 0.060300, 0.071000, 0.113100, 0.171500, 0.271100, 0.442100, 0.729500, 1.209000");
        }
        fall_transition (garace_delay_18x11_4c58215a) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 1.029675, 1.107450, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.032250, 0.046090, 0.057490, 0.067910, 0.077050, 0.108700, 0.148690, 0.217260, 0.339400, 0.549700, 0.904800", \
                  "0.032120, 0.046050, 0.057540, 0.067710, 0.077150, 0.108550, 0.148710, 0.217320, 0.339300, 0.549600, 0.904700", \
                  "0.032360, 0.046260, 0.057630, 0.067960, 0.077060, 0.108680, 0.148730, 0.217290, 0.339400, 0.549800, 0.904700", \
                  "0.032120, 0.046060, 0.057420, 0.067920, 0.077200, 0.108740, 0.148640, 0.217270, 0.339400, 0.549700, 0.904700", \
                  "0.032150, 0.046320, 0.057740, 0.068000, 0.077120, 0.108690, 0.148770, 0.217310, 0.339400, 0.549700, 0.904800", \
                  "0.032130, 0.046080, 0.057580, 0.067790, 0.077280, 0.108620, 0.148760, 0.217340, 0.339300, 0.549700, 0.904700", \
                  "0.032300, 0.046000, 0.057570, 0.068080, 0.077340, 0.108800, 0.148680, 0.217280, 0.339400, 0.549700, 0.904700", \
                  "0.032200, 0.046180, 0.057470, 0.068030, 0.077340, 0.108770, 0.148810, 0.217340, 0.339300, 0.549700, 0.904800", \
                  "0.032150, 0.046200, 0.057570, 0.067870, 0.077370, 0.108840, 0.148690, 0.217330, 0.339400, 0.549800, 0.904800", \
                  "0.032470, 0.046210, 0.057580, 0.068090, 0.077360, 0.108810, 0.148850, 0.217390, 0.339300, 0.549800, 0.904800", \
                  "0.032240, 0.046200, 0.057590, 0.068130, 0.077390, 0.108850, 0.148700, 0.217260, 0.339400, 0.549700, 0.904800", \
                  "0.032460, 0.046400, 0.057820, 0.068210, 0.077280, 0.108890, 0.148800, 0.217300, 0.339400, 0.549700, 0.904800", \
                  "0.032570, 0.046550, 0.057960, 0.068150, 0.077490, 0.108780, 0.148890, 0.217400, 0.339400, 0.549700, 0.904800", \
                  "0.032990, 0.046850, 0.058190, 0.068530, 0.077540, 0.109060, 0.148930, 0.217400, 0.339400, 0.549800, 0.904800", \
                  "0.033040, 0.046810, 0.058150, 0.068350, 0.077820, 0.109030, 0.148940, 0.217500, 0.339400, 0.549800, 0.904800", \
                  "0.033390, 0.047260, 0.058380, 0.068690, 0.077730, 0.109120, 0.149040, 0.217400, 0.339400, 0.549800, 0.904800", \
                  "0.033640, 0.047440, 0.058720, 0.068690, 0.078090, 0.109120, 0.149100, 0.217600, 0.339500, 0.549800, 0.904800", \
                  "0.038630, 0.051800, 0.062440, 0.072210, 0.081100, 0.111100, 0.150200, 0.218100, 0.339700, 0.550000, 0.904800");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (garace_delay_8x10_f1473f25) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.201750, 0.224520, 0.241030, 0.267230, 0.309100, 0.357200, 0.430700, 0.550700, 0.749500, 1.080200", \
                  "0.235520, 0.258270, 0.274750, 0.300970, 0.342800, 0.390900, 0.464500, 0.584400, 0.783200, 1.113900", \
                  "0.264280, 0.287090, 0.303580, 0.329820, 0.371700, 0.419700, 0.493300, 0.613300, 0.812100, 1.142800", \
                  "0.323480, 0.340660, 0.353280, 0.374360, 0.414500, 0.462600, 0.536200, 0.656200, 0.855000, 1.185800", \
                  "0.414830, 0.432150, 0.444810, 0.465910, 0.502160, 0.547000, 0.618900, 0.738400, 0.937000, 1.267600", \
                  "0.483710, 0.501110, 0.513870, 0.535060, 0.571310, 0.616200, 0.688100, 0.807600, 1.006200, 1.336900", \
                  "0.540290, 0.557910, 0.570760, 0.592000, 0.628300, 0.673200, 0.745200, 0.864700, 1.063300, 1.394100", \
                  "0.707630, 0.725800, 0.738800, 0.760300, 0.796700, 0.841600, 0.913600, 1.033200, 1.232000, 1.562800");
        }
        rise_transition (garace_delay_8x10_f1473f25) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006725, 0.012450, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.036110, 0.051600, 0.064160, 0.086360, 0.127300, 0.182940, 0.279500, 0.448000, 0.734100, 1.213300", \
                  "0.036110, 0.051730, 0.064060, 0.086400, 0.127300, 0.182900, 0.279400, 0.448000, 0.734100, 1.213300", \
                  "0.036340, 0.051490, 0.064160, 0.086530, 0.127140, 0.183000, 0.279400, 0.448000, 0.734100, 1.213300", \
                  "0.036310, 0.051810, 0.064210, 0.086440, 0.127200, 0.182900, 0.279500, 0.447900, 0.734100, 1.213300", \
                  "0.036610, 0.051920, 0.064340, 0.086460, 0.127110, 0.182900, 0.279400, 0.447900, 0.734100, 1.213300", \
                  "0.036390, 0.051830, 0.064460, 0.086530, 0.127340, 0.183000, 0.279300, 0.447800, 0.734100, 1.213300", \
                  "0.036540, 0.052210, 0.064500, 0.086700, 0.127400, 0.183000, 0.279400, 0.447800, 0.734000, 1.213300", \
                  "0.037300, 0.052600, 0.065100, 0.087200, 0.127600, 0.183200, 0.279500, 0.448000, 0.734000, 1.213200");
        }
      }
    }
  }
}
