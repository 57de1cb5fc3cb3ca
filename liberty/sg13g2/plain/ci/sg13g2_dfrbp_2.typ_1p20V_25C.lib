library ("garace_sg13g2_typ_1p20V_25C") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* clock history: recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held at its far level for 1 ns and ending before the first measured edge (high on a flop's clock, low on a latch's GATE, which rests high before its closing edge); each cell group says which state set its largest entry */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
  /* constraint load: every output carries the first load of the cell's clock-to-output table while recovery and removal are searched, and each cell group gives that load */
  /* pulse loads: a pulse width is the largest over every load of the kit's clock-to-output index, carried by every output, from the constraint load up; each cell group gives those loads */
  /* transient step: 2 ps print step, 2 ps largest internal step */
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
  lu_table_template (garace_constraint_7_993a034a) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.054300, 0.087659, 0.090000, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_constraint_7_ea36ca45) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.068400, 0.124585, 0.292380, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_constraint_8_f3949ac4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.052200, 0.085800, 0.094200, 0.301080, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_delay_26x15_d661db8e) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
    index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
  }
  cell ("sg13g2_dfrbp_2") {
    /* run: garace characterise --kit sg13g2 --corner typ_1p20V_25C --netlist plain --cell sg13g2_dfrbp_2 --jobs 8 --families pulse,delay at effbdae with ngspice-45 */
    /* constraint load: 0.001000 pF on every output */
    /* narrowed sample: pulse, delay built here, recovery, removal, asynchronous left to the release build */
    /* pulse loads: 0.001000, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000 pF on every output */
    /* CLK high pulse width at 0.094200 ns slew is the pulse floor */
    /* CLK high pulse width at 0.301080 ns slew is the pulse floor */
    /* CLK high pulse width at 0.516360 ns slew is the pulse floor */
    /* CLK high pulse width at 1.263000 ns slew is the pulse floor */
    /* CLK high pulse width at 2.507400 ns slew is the pulse floor */
    /* CLK low pulse width at 0.090000 ns slew is the pulse floor */
    /* CLK low pulse width at 0.516360 ns slew is the pulse floor */
    /* CLK low pulse width at 1.263000 ns slew is the pulse floor */
    /* CLK low pulse width at 2.507400 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.292380 ns slew is the pulse floor */
    /* RESET_B low pulse width at 0.516360 ns slew is the pulse floor */
    /* RESET_B low pulse width at 1.263000 ns slew is the pulse floor */
    /* RESET_B low pulse width at 2.507400 ns slew is the pulse floor */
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
      value : 568.781760;
    }
    leakage_power () {
      when : "!CLK&!D&!Q&RESET_B";
      value : 563.239920;
    }
    leakage_power () {
      when : "!CLK&D&!Q&RESET_B";
      value : 661.966680;
    }
    leakage_power () {
      when : "!CLK&D&Q&RESET_B";
      value : 651.560880;
    }
    leakage_power () {
      when : "!Q&CLK&!D&RESET_B";
      value : 542.148960;
    }
    leakage_power () {
      when : "CLK&!D&Q&RESET_B";
      value : 646.145040;
    }
    leakage_power () {
      when : "CLK&D&Q&RESET_B";
      value : 644.783640;
    }
    cell_leakage_power : 611.232411;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.003748;
      rise_capacitance : 0.003749;
      fall_capacitance : 0.003748;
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
        fall_constraint (garace_constraint_7_993a034a) {
          index_1 ("0.018600, 0.054300, 0.087659, 0.090000, 0.516360, 1.263000, 2.507400");
          values ("0.149000, 0.148000, 0.148574, 0.150000, 0.860600, 2.105000, 4.179000");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001720;
      rise_capacitance : 0.001720;
      fall_capacitance : 0.001720;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.507400;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.003798;
      rise_capacitance : 0.003797;
      fall_capacitance : 0.003800;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.507400;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (garace_constraint_7_ea36ca45) {
          index_1 ("0.018600, 0.068400, 0.124585, 0.292380, 0.516360, 1.263000, 2.507400");
          values ("0.115000, 0.158000, 0.209642, 0.487300, 0.860600, 2.105000, 4.179000");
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
        cell_rise (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.220323, 0.222927, 0.224829, 0.227646, 0.228871, 0.230094, 0.232687, 0.238600, 0.245193, 0.274375, 0.316270, 0.386629, 0.505090, 0.702960, 1.033010", \
                  "0.237394, 0.239996, 0.241900, 0.244713, 0.245936, 0.247160, 0.249752, 0.255664, 0.262255, 0.291437, 0.333333, 0.403695, 0.522160, 0.720020, 1.050080", \
                  "0.253746, 0.256346, 0.258253, 0.261064, 0.262288, 0.263511, 0.266103, 0.272015, 0.278608, 0.307791, 0.349687, 0.420049, 0.538520, 0.736380, 1.066440", \
                  "0.280492, 0.283087, 0.284991, 0.287804, 0.289029, 0.290254, 0.292849, 0.298764, 0.305359, 0.334544, 0.376443, 0.446807, 0.565280, 0.763160, 1.093220", \
                  "0.302093, 0.304687, 0.306587, 0.309402, 0.310628, 0.311854, 0.314452, 0.320370, 0.326967, 0.356152, 0.398052, 0.468419, 0.586900, 0.784780, 1.114850", \
                  "0.311599, 0.314192, 0.316094, 0.318904, 0.320130, 0.321355, 0.323952, 0.329871, 0.336468, 0.365650, 0.407547, 0.477916, 0.596400, 0.794290, 1.124360", \
                  "0.320456, 0.323049, 0.324945, 0.327754, 0.328979, 0.330205, 0.332802, 0.338719, 0.345314, 0.374493, 0.416389, 0.486758, 0.605240, 0.803130, 1.133210", \
                  "0.328769, 0.331363, 0.333261, 0.336073, 0.337300, 0.338524, 0.341123, 0.347041, 0.353635, 0.382814, 0.424709, 0.495079, 0.613565, 0.811455, 1.141535", \
                  "0.336631, 0.339228, 0.341130, 0.343939, 0.345168, 0.346395, 0.348994, 0.354915, 0.361509, 0.390690, 0.432587, 0.502956, 0.621450, 0.819340, 1.149420", \
                  "0.344116, 0.346710, 0.348616, 0.351431, 0.352658, 0.353888, 0.356487, 0.362410, 0.369006, 0.398185, 0.440080, 0.510453, 0.628945, 0.826835, 1.156925", \
                  "0.351272, 0.353868, 0.355772, 0.358589, 0.359818, 0.361046, 0.363649, 0.369572, 0.376170, 0.405346, 0.447243, 0.517620, 0.636110, 0.834000, 1.164090", \
                  "0.364730, 0.367329, 0.369231, 0.372051, 0.373284, 0.374514, 0.377119, 0.383044, 0.389642, 0.418819, 0.460713, 0.531090, 0.649580, 0.847480, 1.177580", \
                  "0.377251, 0.379844, 0.381753, 0.384576, 0.385808, 0.387041, 0.389648, 0.395573, 0.402169, 0.431348, 0.473243, 0.543620, 0.662110, 0.860010, 1.190120", \
                  "0.420726, 0.423320, 0.425226, 0.428051, 0.429285, 0.430518, 0.433127, 0.439049, 0.445642, 0.474802, 0.516687, 0.587060, 0.705550, 0.903470, 1.233580", \
                  "0.425606, 0.428200, 0.430102, 0.432928, 0.434164, 0.435394, 0.438003, 0.443927, 0.450517, 0.479675, 0.521555, 0.591928, 0.710428, 0.908338, 1.238458", \
                  "0.426813, 0.429404, 0.431310, 0.434135, 0.435367, 0.436600, 0.439207, 0.445130, 0.451722, 0.480878, 0.522758, 0.593125, 0.711625, 0.909535, 1.239655", \
                  "0.428010, 0.430603, 0.432509, 0.435331, 0.436566, 0.437798, 0.440406, 0.446329, 0.452919, 0.482074, 0.523955, 0.594322, 0.712822, 0.910742, 1.240852", \
                  "0.430390, 0.432982, 0.434890, 0.437712, 0.438945, 0.440178, 0.442784, 0.448705, 0.455297, 0.484447, 0.526326, 0.596695, 0.715195, 0.913105, 1.243225", \
                  "0.432748, 0.435336, 0.437244, 0.440067, 0.441298, 0.442532, 0.445139, 0.451057, 0.457646, 0.486796, 0.528676, 0.599048, 0.717548, 0.915458, 1.245578", \
                  "0.435084, 0.437674, 0.439578, 0.442400, 0.443632, 0.444864, 0.447471, 0.453389, 0.459978, 0.489126, 0.531003, 0.601372, 0.719872, 0.917792, 1.247912", \
                  "0.439688, 0.442279, 0.444176, 0.447001, 0.448232, 0.449463, 0.452069, 0.457988, 0.464574, 0.493719, 0.535593, 0.605960, 0.724460, 0.922380, 1.252500", \
                  "0.444206, 0.446800, 0.448700, 0.451516, 0.452750, 0.453980, 0.456584, 0.462500, 0.469086, 0.498225, 0.540098, 0.610467, 0.728967, 0.926877, 1.256997", \
                  "0.448655, 0.451239, 0.453144, 0.455958, 0.457187, 0.458417, 0.461020, 0.466934, 0.473519, 0.502651, 0.544520, 0.614885, 0.733385, 0.931295, 1.261425", \
                  "0.453025, 0.455609, 0.457507, 0.460322, 0.461551, 0.462780, 0.465381, 0.471293, 0.477874, 0.507005, 0.548872, 0.619232, 0.737722, 0.935642, 1.265772", \
                  "0.457323, 0.459908, 0.461803, 0.464615, 0.465843, 0.467072, 0.469672, 0.475580, 0.482159, 0.511282, 0.553147, 0.623510, 0.742000, 0.939920, 1.270050", \
                  "0.569736, 0.572237, 0.574040, 0.576670, 0.577825, 0.578985, 0.581470, 0.587203, 0.593653, 0.622500, 0.664220, 0.734490, 0.852940, 1.050840, 1.380970");
        }
        cell_fall (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.187225, 0.189615, 0.191547, 0.194809, 0.196333, 0.197845, 0.200890, 0.207084, 0.213340, 0.238360, 0.272410, 0.328810, 0.423350, 0.581020, 0.843870", \
                  "0.204309, 0.206694, 0.208633, 0.211895, 0.213419, 0.214931, 0.217975, 0.224170, 0.230424, 0.255450, 0.289500, 0.345900, 0.440440, 0.598110, 0.860950", \
                  "0.220718, 0.223110, 0.225045, 0.228306, 0.229830, 0.231342, 0.234387, 0.240581, 0.246836, 0.271860, 0.305910, 0.362310, 0.456860, 0.614530, 0.877370", \
                  "0.247216, 0.249603, 0.251540, 0.254802, 0.256325, 0.257837, 0.260881, 0.267077, 0.273332, 0.298360, 0.332410, 0.388810, 0.483350, 0.641020, 0.903870", \
                  "0.268146, 0.270540, 0.272472, 0.275734, 0.277257, 0.278768, 0.281814, 0.288009, 0.294260, 0.319290, 0.353350, 0.409740, 0.504290, 0.661960, 0.924800", \
                  "0.277302, 0.279688, 0.281624, 0.284886, 0.286410, 0.287922, 0.290967, 0.297165, 0.303415, 0.328445, 0.362505, 0.418905, 0.513445, 0.671115, 0.933955", \
                  "0.285796, 0.288185, 0.290117, 0.293380, 0.294905, 0.296415, 0.299458, 0.305650, 0.311910, 0.336940, 0.370990, 0.427390, 0.521940, 0.679610, 0.942450", \
                  "0.293745, 0.296134, 0.298069, 0.301331, 0.302854, 0.304368, 0.307408, 0.313607, 0.319857, 0.344887, 0.378948, 0.435337, 0.529887, 0.687558, 0.950398", \
                  "0.301224, 0.303610, 0.305545, 0.308805, 0.310325, 0.311845, 0.314885, 0.321075, 0.327335, 0.352365, 0.386425, 0.442815, 0.537365, 0.695035, 0.957875", \
                  "0.308287, 0.310672, 0.312612, 0.315873, 0.317393, 0.318902, 0.321952, 0.328142, 0.334403, 0.359432, 0.393483, 0.449882, 0.544422, 0.702093, 0.964943", \
                  "0.315000, 0.317380, 0.319320, 0.322580, 0.324100, 0.325610, 0.328660, 0.334850, 0.341110, 0.366140, 0.400190, 0.456590, 0.551140, 0.708810, 0.971650", \
                  "0.327495, 0.329885, 0.331815, 0.335075, 0.336605, 0.338115, 0.341155, 0.347355, 0.353605, 0.378635, 0.412695, 0.469095, 0.563635, 0.721305, 0.984145", \
                  "0.338980, 0.341370, 0.343300, 0.346560, 0.348080, 0.349590, 0.352640, 0.358830, 0.365090, 0.390120, 0.424180, 0.480570, 0.575120, 0.732790, 0.995630", \
                  "0.377690, 0.380080, 0.382010, 0.385260, 0.386780, 0.388300, 0.391340, 0.397530, 0.403790, 0.428820, 0.462880, 0.519280, 0.613820, 0.771490, 1.034340", \
                  "0.381929, 0.384309, 0.386239, 0.389499, 0.391019, 0.392529, 0.395579, 0.401769, 0.408029, 0.433059, 0.467119, 0.523509, 0.618059, 0.775729, 1.038569", \
                  "0.382967, 0.385347, 0.387277, 0.390537, 0.392057, 0.393567, 0.396617, 0.402807, 0.409068, 0.434097, 0.468148, 0.524548, 0.619098, 0.776768, 1.039608", \
                  "0.384006, 0.386386, 0.388316, 0.391566, 0.393096, 0.394606, 0.397646, 0.403836, 0.410096, 0.435126, 0.469186, 0.525586, 0.620136, 0.777796, 1.040636", \
                  "0.386052, 0.388432, 0.390362, 0.393622, 0.395142, 0.396652, 0.399702, 0.405892, 0.412152, 0.437172, 0.471233, 0.527633, 0.622182, 0.779853, 1.042693", \
                  "0.388079, 0.390459, 0.392389, 0.395649, 0.397169, 0.398679, 0.401729, 0.407919, 0.414179, 0.439209, 0.473259, 0.529659, 0.624209, 0.781879, 1.044719", \
                  "0.390076, 0.392456, 0.394386, 0.397646, 0.399166, 0.400676, 0.403716, 0.409916, 0.416176, 0.441206, 0.475266, 0.531656, 0.626206, 0.783876, 1.046716", \
                  "0.394005, 0.396395, 0.398325, 0.401575, 0.403095, 0.404605, 0.407655, 0.413845, 0.420105, 0.445135, 0.479195, 0.535595, 0.630135, 0.787805, 1.050655", \
                  "0.397848, 0.400228, 0.402158, 0.405418, 0.406938, 0.408448, 0.411488, 0.417688, 0.423938, 0.448968, 0.483028, 0.539428, 0.633978, 0.791648, 1.054488", \
                  "0.401617, 0.403997, 0.405927, 0.409177, 0.410697, 0.412207, 0.415248, 0.421447, 0.427708, 0.452737, 0.486787, 0.543188, 0.637737, 0.795408, 1.058248", \
                  "0.405291, 0.407671, 0.409601, 0.412851, 0.414381, 0.415881, 0.418921, 0.425121, 0.431381, 0.456401, 0.490471, 0.546861, 0.641421, 0.799091, 1.061931", \
                  "0.408900, 0.411270, 0.413200, 0.416460, 0.417980, 0.419490, 0.422530, 0.428730, 0.434980, 0.460010, 0.494070, 0.550470, 0.645020, 0.802690, 1.065530", \
                  "0.498670, 0.501040, 0.502970, 0.506220, 0.507740, 0.509250, 0.512300, 0.518490, 0.524750, 0.549780, 0.583840, 0.640240, 0.734790, 0.892460, 1.155310");
        }
        rise_transition (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.020562, 0.023516, 0.026332, 0.031495, 0.033789, 0.035985, 0.040333, 0.049539, 0.059549, 0.103013, 0.164573, 0.267304, 0.439730, 0.727360, 1.206870", \
                  "0.020566, 0.023505, 0.026339, 0.031507, 0.033798, 0.035985, 0.040332, 0.049546, 0.059554, 0.103012, 0.164574, 0.267306, 0.439740, 0.727370, 1.206880", \
                  "0.020587, 0.023526, 0.026356, 0.031493, 0.033807, 0.036003, 0.040334, 0.049550, 0.059557, 0.103010, 0.164576, 0.267305, 0.439730, 0.727370, 1.206870", \
                  "0.020571, 0.023516, 0.026347, 0.031506, 0.033802, 0.036004, 0.040336, 0.049553, 0.059557, 0.103012, 0.164576, 0.267307, 0.439740, 0.727370, 1.206870", \
                  "0.020590, 0.023520, 0.026365, 0.031515, 0.033811, 0.036005, 0.040333, 0.049562, 0.059560, 0.103016, 0.164577, 0.267306, 0.439740, 0.727360, 1.206870", \
                  "0.020594, 0.023548, 0.026366, 0.031502, 0.033817, 0.036015, 0.040338, 0.049556, 0.059562, 0.103012, 0.164575, 0.267305, 0.439730, 0.727360, 1.206880", \
                  "0.020592, 0.023549, 0.026372, 0.031527, 0.033815, 0.036010, 0.040347, 0.049570, 0.059566, 0.103014, 0.164576, 0.267306, 0.439740, 0.727360, 1.206880", \
                  "0.020610, 0.023560, 0.026377, 0.031533, 0.033835, 0.036026, 0.040365, 0.049562, 0.059564, 0.103019, 0.164576, 0.267306, 0.439730, 0.727370, 1.206870", \
                  "0.020633, 0.023542, 0.026377, 0.031524, 0.033832, 0.036022, 0.040356, 0.049566, 0.059564, 0.103016, 0.164577, 0.267309, 0.439740, 0.727370, 1.206870", \
                  "0.020636, 0.023568, 0.026403, 0.031531, 0.033838, 0.036020, 0.040356, 0.049566, 0.059562, 0.103016, 0.164576, 0.267307, 0.439730, 0.727360, 1.206870", \
                  "0.020628, 0.023573, 0.026390, 0.031527, 0.033836, 0.036038, 0.040359, 0.049564, 0.059573, 0.103016, 0.164578, 0.267309, 0.439730, 0.727360, 1.206880", \
                  "0.020629, 0.023563, 0.026382, 0.031535, 0.033846, 0.036026, 0.040371, 0.049566, 0.059570, 0.103017, 0.164577, 0.267310, 0.439730, 0.727360, 1.206880", \
                  "0.020628, 0.023568, 0.026399, 0.031548, 0.033845, 0.036044, 0.040364, 0.049581, 0.059570, 0.103019, 0.164579, 0.267310, 0.439740, 0.727370, 1.206880", \
                  "0.020655, 0.023602, 0.026436, 0.031582, 0.033866, 0.036057, 0.040384, 0.049602, 0.059588, 0.103025, 0.164580, 0.267310, 0.439730, 0.727360, 1.206880", \
                  "0.020671, 0.023611, 0.026431, 0.031580, 0.033879, 0.036064, 0.040396, 0.049591, 0.059585, 0.103028, 0.164580, 0.267310, 0.439740, 0.727360, 1.206870", \
                  "0.020659, 0.023609, 0.026450, 0.031584, 0.033875, 0.036075, 0.040397, 0.049601, 0.059593, 0.103025, 0.164581, 0.267310, 0.439740, 0.727370, 1.206870", \
                  "0.020688, 0.023609, 0.026434, 0.031574, 0.033882, 0.036073, 0.040393, 0.049595, 0.059592, 0.103025, 0.164580, 0.267300, 0.439740, 0.727360, 1.206880", \
                  "0.020687, 0.023634, 0.026439, 0.031579, 0.033882, 0.036081, 0.040392, 0.049599, 0.059594, 0.103024, 0.164579, 0.267310, 0.439740, 0.727370, 1.206870", \
                  "0.020671, 0.023625, 0.026459, 0.031588, 0.033886, 0.036091, 0.040397, 0.049608, 0.059593, 0.103026, 0.164583, 0.267310, 0.439730, 0.727370, 1.206870", \
                  "0.020675, 0.023624, 0.026453, 0.031589, 0.033887, 0.036077, 0.040401, 0.049609, 0.059599, 0.103027, 0.164582, 0.267310, 0.439740, 0.727360, 1.206880", \
                  "0.020680, 0.023644, 0.026459, 0.031597, 0.033892, 0.036080, 0.040407, 0.049605, 0.059600, 0.103032, 0.164580, 0.267310, 0.439740, 0.727360, 1.206870", \
                  "0.020707, 0.023639, 0.026470, 0.031601, 0.033914, 0.036093, 0.040422, 0.049613, 0.059606, 0.103030, 0.164583, 0.267310, 0.439730, 0.727370, 1.206880", \
                  "0.020706, 0.023652, 0.026469, 0.031617, 0.033912, 0.036115, 0.040416, 0.049614, 0.059605, 0.103029, 0.164582, 0.267310, 0.439730, 0.727370, 1.206870", \
                  "0.020695, 0.023647, 0.026476, 0.031632, 0.033923, 0.036114, 0.040430, 0.049635, 0.059610, 0.103033, 0.164584, 0.267310, 0.439730, 0.727360, 1.206880", \
                  "0.020712, 0.023659, 0.026494, 0.031644, 0.033923, 0.036112, 0.040446, 0.049632, 0.059619, 0.103033, 0.164583, 0.267310, 0.439740, 0.727360, 1.206880", \
                  "0.021132, 0.024119, 0.026989, 0.032163, 0.034446, 0.036614, 0.040887, 0.049960, 0.059859, 0.103130, 0.164620, 0.267320, 0.439740, 0.727370, 1.206870");
        }
        fall_transition (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.017054, 0.019443, 0.021683, 0.025786, 0.027679, 0.029541, 0.033218, 0.040635, 0.048266, 0.080290, 0.125530, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017059, 0.019427, 0.021667, 0.025776, 0.027689, 0.029535, 0.033210, 0.040625, 0.048268, 0.080280, 0.125520, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017042, 0.019442, 0.021695, 0.025765, 0.027680, 0.029552, 0.033202, 0.040627, 0.048268, 0.080290, 0.125530, 0.201530, 0.329510, 0.543130, 0.899260", \
                  "0.017041, 0.019438, 0.021663, 0.025780, 0.027681, 0.029550, 0.033205, 0.040622, 0.048268, 0.080280, 0.125530, 0.201530, 0.329520, 0.543130, 0.899260", \
                  "0.017037, 0.019439, 0.021684, 0.025773, 0.027678, 0.029556, 0.033203, 0.040625, 0.048270, 0.080290, 0.125520, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017059, 0.019419, 0.021663, 0.025779, 0.027677, 0.029533, 0.033203, 0.040630, 0.048270, 0.080290, 0.125520, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017052, 0.019439, 0.021690, 0.025763, 0.027682, 0.029546, 0.033206, 0.040620, 0.048270, 0.080280, 0.125530, 0.201530, 0.329520, 0.543130, 0.899260", \
                  "0.017045, 0.019442, 0.021666, 0.025770, 0.027680, 0.029550, 0.033200, 0.040620, 0.048260, 0.080280, 0.125530, 0.201530, 0.329520, 0.543130, 0.899260", \
                  "0.017047, 0.019436, 0.021663, 0.025780, 0.027680, 0.029550, 0.033210, 0.040620, 0.048270, 0.080280, 0.125530, 0.201530, 0.329520, 0.543130, 0.899260", \
                  "0.017037, 0.019440, 0.021660, 0.025780, 0.027690, 0.029550, 0.033210, 0.040630, 0.048270, 0.080280, 0.125520, 0.201540, 0.329520, 0.543130, 0.899270", \
                  "0.017040, 0.019440, 0.021670, 0.025780, 0.027680, 0.029540, 0.033200, 0.040630, 0.048270, 0.080280, 0.125530, 0.201530, 0.329520, 0.543130, 0.899260", \
                  "0.017050, 0.019440, 0.021680, 0.025780, 0.027690, 0.029540, 0.033210, 0.040620, 0.048270, 0.080290, 0.125520, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017040, 0.019450, 0.021690, 0.025770, 0.027700, 0.029550, 0.033220, 0.040630, 0.048270, 0.080290, 0.125530, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017070, 0.019440, 0.021680, 0.025790, 0.027700, 0.029540, 0.033220, 0.040630, 0.048270, 0.080290, 0.125530, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017050, 0.019460, 0.021680, 0.025780, 0.027690, 0.029540, 0.033230, 0.040640, 0.048270, 0.080290, 0.125530, 0.201540, 0.329520, 0.543130, 0.899260", \
                  "0.017050, 0.019450, 0.021670, 0.025790, 0.027690, 0.029550, 0.033210, 0.040630, 0.048280, 0.080290, 0.125530, 0.201530, 0.329520, 0.543130, 0.899260", \
                  "0.017060, 0.019460, 0.021700, 0.025780, 0.027700, 0.029550, 0.033220, 0.040630, 0.048280, 0.080290, 0.125520, 0.201530, 0.329520, 0.543140, 0.899270", \
                  "0.017050, 0.019450, 0.021710, 0.025780, 0.027690, 0.029550, 0.033210, 0.040630, 0.048270, 0.080300, 0.125530, 0.201540, 0.329520, 0.543130, 0.899260", \
                  "0.017040, 0.019440, 0.021700, 0.025780, 0.027690, 0.029550, 0.033210, 0.040630, 0.048270, 0.080290, 0.125530, 0.201540, 0.329520, 0.543130, 0.899260", \
                  "0.017050, 0.019440, 0.021690, 0.025780, 0.027680, 0.029540, 0.033220, 0.040630, 0.048280, 0.080300, 0.125530, 0.201540, 0.329520, 0.543130, 0.899260", \
                  "0.017050, 0.019450, 0.021690, 0.025780, 0.027690, 0.029550, 0.033210, 0.040630, 0.048270, 0.080290, 0.125530, 0.201540, 0.329520, 0.543140, 0.899270", \
                  "0.017050, 0.019450, 0.021690, 0.025780, 0.027680, 0.029550, 0.033210, 0.040630, 0.048270, 0.080290, 0.125530, 0.201540, 0.329520, 0.543140, 0.899270", \
                  "0.017050, 0.019450, 0.021670, 0.025790, 0.027690, 0.029560, 0.033200, 0.040630, 0.048280, 0.080290, 0.125530, 0.201530, 0.329520, 0.543130, 0.899270", \
                  "0.017040, 0.019440, 0.021670, 0.025780, 0.027690, 0.029540, 0.033210, 0.040630, 0.048270, 0.080290, 0.125530, 0.201540, 0.329520, 0.543130, 0.899270", \
                  "0.017050, 0.019450, 0.021670, 0.025780, 0.027690, 0.029550, 0.033210, 0.040630, 0.048270, 0.080290, 0.125530, 0.201540, 0.329520, 0.543140, 0.899270", \
                  "0.017010, 0.019420, 0.021630, 0.025740, 0.027640, 0.029510, 0.033160, 0.040600, 0.048250, 0.080270, 0.125520, 0.201540, 0.329520, 0.543140, 0.899270");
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
        cell_rise (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.124209, 0.129401, 0.133883, 0.141635, 0.145125, 0.148437, 0.154662, 0.166027, 0.176478, 0.213570, 0.258660, 0.330500, 0.449780, 0.648160, 0.978560", \
                  "0.141301, 0.146491, 0.150973, 0.158724, 0.162212, 0.165524, 0.171750, 0.183114, 0.193563, 0.230650, 0.275740, 0.347580, 0.466860, 0.665240, 0.995640", \
                  "0.157722, 0.162910, 0.167389, 0.175140, 0.178628, 0.181940, 0.188164, 0.199527, 0.209975, 0.247060, 0.292150, 0.363980, 0.483260, 0.681640, 1.012050", \
                  "0.184216, 0.189404, 0.193885, 0.201635, 0.205124, 0.208435, 0.214660, 0.226022, 0.236469, 0.273550, 0.318630, 0.390460, 0.509740, 0.708130, 1.038530", \
                  "0.205157, 0.210347, 0.214825, 0.222573, 0.226060, 0.229370, 0.235594, 0.246954, 0.257400, 0.294470, 0.339550, 0.411390, 0.530660, 0.729050, 1.059460", \
                  "0.214298, 0.219489, 0.223970, 0.231722, 0.235212, 0.238524, 0.244750, 0.256105, 0.266555, 0.303625, 0.348705, 0.420535, 0.539805, 0.738205, 1.068615", \
                  "0.222781, 0.227970, 0.232452, 0.240207, 0.243697, 0.247009, 0.253236, 0.264600, 0.275050, 0.312110, 0.357190, 0.429020, 0.548300, 0.746690, 1.077100", \
                  "0.230723, 0.235914, 0.240397, 0.248152, 0.251643, 0.254956, 0.261188, 0.272547, 0.282997, 0.320057, 0.365138, 0.436967, 0.556247, 0.754637, 1.085047", \
                  "0.238195, 0.243384, 0.247869, 0.255625, 0.259115, 0.262425, 0.268655, 0.280025, 0.290465, 0.327545, 0.372615, 0.444445, 0.563725, 0.762115, 1.092525", \
                  "0.245256, 0.250446, 0.254932, 0.262683, 0.266183, 0.269492, 0.275722, 0.287092, 0.297533, 0.334612, 0.379683, 0.451512, 0.570793, 0.769183, 1.099593", \
                  "0.251960, 0.257150, 0.261640, 0.269390, 0.272880, 0.276200, 0.282430, 0.293790, 0.304240, 0.341320, 0.386400, 0.458220, 0.577500, 0.775890, 1.106310", \
                  "0.264455, 0.269645, 0.274135, 0.281885, 0.285385, 0.288695, 0.294925, 0.306295, 0.316735, 0.353815, 0.398905, 0.470735, 0.590005, 0.788405, 1.118815", \
                  "0.275940, 0.281130, 0.285610, 0.293370, 0.296860, 0.300170, 0.306400, 0.317770, 0.328220, 0.365300, 0.410380, 0.482210, 0.601490, 0.799890, 1.130300", \
                  "0.314670, 0.319850, 0.324320, 0.332070, 0.335560, 0.338870, 0.345100, 0.356470, 0.366920, 0.404000, 0.449090, 0.520930, 0.640210, 0.838610, 1.169030", \
                  "0.318909, 0.324089, 0.328559, 0.336309, 0.339799, 0.343109, 0.349339, 0.360709, 0.371149, 0.408239, 0.453329, 0.525159, 0.644449, 0.842839, 1.173259", \
                  "0.319947, 0.325128, 0.329598, 0.337347, 0.340838, 0.344147, 0.350377, 0.361747, 0.372188, 0.409277, 0.454368, 0.526198, 0.645487, 0.843878, 1.174298", \
                  "0.320986, 0.326166, 0.330636, 0.338386, 0.341866, 0.345186, 0.351406, 0.362776, 0.373226, 0.410306, 0.455396, 0.527236, 0.646516, 0.844916, 1.175336", \
                  "0.323043, 0.328212, 0.332692, 0.340432, 0.343922, 0.347232, 0.353462, 0.364832, 0.375272, 0.412362, 0.457453, 0.529282, 0.648572, 0.846963, 1.177383", \
                  "0.325069, 0.330249, 0.334719, 0.342459, 0.345949, 0.349259, 0.355489, 0.366859, 0.377299, 0.414389, 0.459469, 0.531309, 0.650599, 0.848989, 1.179409", \
                  "0.327076, 0.332246, 0.336716, 0.344466, 0.347946, 0.351256, 0.357486, 0.368856, 0.379296, 0.416386, 0.461476, 0.533316, 0.652596, 0.850986, 1.181406", \
                  "0.331015, 0.336185, 0.340655, 0.348395, 0.351885, 0.355195, 0.361415, 0.372785, 0.383225, 0.420315, 0.465405, 0.537245, 0.656525, 0.854925, 1.185345", \
                  "0.334858, 0.340028, 0.344498, 0.352238, 0.355728, 0.359038, 0.365258, 0.376618, 0.387068, 0.424148, 0.469248, 0.541078, 0.660358, 0.858768, 1.189188", \
                  "0.338627, 0.343797, 0.348268, 0.356007, 0.359488, 0.362797, 0.369018, 0.380387, 0.390827, 0.427918, 0.472998, 0.544838, 0.664127, 0.862518, 1.192948", \
                  "0.342321, 0.347481, 0.351951, 0.359681, 0.363171, 0.366471, 0.372691, 0.384061, 0.394501, 0.431581, 0.476681, 0.548511, 0.667801, 0.866201, 1.196621", \
                  "0.345930, 0.351090, 0.355560, 0.363290, 0.366770, 0.370080, 0.376300, 0.387660, 0.398100, 0.435190, 0.480280, 0.552120, 0.671400, 0.869800, 1.200230", \
                  "0.435960, 0.441100, 0.445540, 0.453220, 0.456680, 0.459960, 0.466150, 0.477450, 0.487840, 0.524830, 0.569910, 0.641740, 0.761020, 0.959420, 1.289850");
        }
        cell_fall (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.143388, 0.149630, 0.155048, 0.164390, 0.168556, 0.172479, 0.179756, 0.192723, 0.204316, 0.242637, 0.284005, 0.344692, 0.441150, 0.599500, 0.862640", \
                  "0.160441, 0.166684, 0.172104, 0.181445, 0.185614, 0.189537, 0.196816, 0.209784, 0.221378, 0.259707, 0.301077, 0.361768, 0.458220, 0.616570, 0.879720", \
                  "0.176783, 0.183030, 0.188447, 0.197792, 0.201960, 0.205881, 0.213159, 0.226129, 0.237725, 0.276061, 0.317438, 0.378132, 0.474590, 0.632950, 0.896090", \
                  "0.203552, 0.209797, 0.215212, 0.224546, 0.228709, 0.232628, 0.239901, 0.252863, 0.264456, 0.302803, 0.344194, 0.404901, 0.501370, 0.659740, 0.922890", \
                  "0.225167, 0.231414, 0.236829, 0.246156, 0.250317, 0.254233, 0.261500, 0.274453, 0.286044, 0.324397, 0.365800, 0.426519, 0.523000, 0.681380, 0.944550", \
                  "0.234630, 0.240877, 0.246291, 0.255635, 0.259800, 0.263718, 0.270987, 0.283944, 0.295537, 0.333895, 0.375303, 0.436030, 0.532520, 0.690910, 0.954080", \
                  "0.243472, 0.249716, 0.255132, 0.264462, 0.268623, 0.272541, 0.279811, 0.292776, 0.304376, 0.342746, 0.384162, 0.444893, 0.541390, 0.699770, 0.962950", \
                  "0.251810, 0.258050, 0.263462, 0.272790, 0.276949, 0.280864, 0.288131, 0.301087, 0.312686, 0.351075, 0.392500, 0.453239, 0.549735, 0.708125, 0.971315", \
                  "0.259699, 0.265938, 0.271345, 0.280670, 0.284828, 0.288741, 0.296005, 0.308959, 0.320554, 0.358946, 0.400384, 0.461131, 0.557640, 0.716030, 0.979220", \
                  "0.267204, 0.273440, 0.278847, 0.288167, 0.292322, 0.296234, 0.303496, 0.316448, 0.328042, 0.366429, 0.407876, 0.468634, 0.565145, 0.723545, 0.986735", \
                  "0.274375, 0.280609, 0.286012, 0.295329, 0.299483, 0.303395, 0.310654, 0.323602, 0.335195, 0.373584, 0.415029, 0.475800, 0.572320, 0.730720, 0.993920", \
                  "0.287864, 0.294093, 0.299493, 0.308803, 0.312954, 0.316862, 0.324118, 0.337061, 0.348653, 0.387045, 0.428494, 0.489270, 0.585810, 0.744220, 1.007420", \
                  "0.300400, 0.306628, 0.312027, 0.321331, 0.325479, 0.329388, 0.336639, 0.349578, 0.361168, 0.399564, 0.441021, 0.501800, 0.598350, 0.756770, 1.019980", \
                  "0.343806, 0.350040, 0.355446, 0.364753, 0.368902, 0.372810, 0.380061, 0.392998, 0.404589, 0.443005, 0.484486, 0.545290, 0.641860, 0.800310, 1.063550", \
                  "0.348660, 0.354898, 0.360305, 0.369617, 0.373768, 0.377675, 0.384928, 0.397867, 0.409460, 0.447878, 0.489361, 0.550178, 0.646738, 0.805188, 1.068438", \
                  "0.349856, 0.356097, 0.361505, 0.370816, 0.374968, 0.378875, 0.386129, 0.399069, 0.410662, 0.449082, 0.490565, 0.551375, 0.647945, 0.806395, 1.069645", \
                  "0.351050, 0.357290, 0.362697, 0.372012, 0.376163, 0.380071, 0.387324, 0.400265, 0.411858, 0.450279, 0.491764, 0.552582, 0.649142, 0.807592, 1.070842", \
                  "0.353412, 0.359655, 0.365063, 0.374381, 0.378533, 0.382442, 0.389696, 0.402638, 0.414232, 0.452655, 0.494140, 0.554955, 0.651525, 0.809975, 1.073225", \
                  "0.355752, 0.361997, 0.367408, 0.376725, 0.380878, 0.384787, 0.392043, 0.404987, 0.416581, 0.455006, 0.496494, 0.557308, 0.653888, 0.812338, 1.075588", \
                  "0.358067, 0.364317, 0.369729, 0.379048, 0.383203, 0.387113, 0.394371, 0.407314, 0.418909, 0.457337, 0.498826, 0.559642, 0.656222, 0.814672, 1.077922", \
                  "0.362632, 0.368885, 0.374302, 0.383628, 0.387785, 0.391696, 0.398955, 0.411901, 0.423500, 0.461932, 0.503425, 0.564250, 0.660820, 0.819280, 1.082530", \
                  "0.367109, 0.373369, 0.378791, 0.388123, 0.392281, 0.396195, 0.403457, 0.416407, 0.428007, 0.466444, 0.507941, 0.568767, 0.665347, 0.823807, 1.087057", \
                  "0.371504, 0.377771, 0.383196, 0.392537, 0.396696, 0.400611, 0.407878, 0.420832, 0.432434, 0.470878, 0.512376, 0.573205, 0.669785, 0.828245, 1.091495", \
                  "0.375821, 0.382094, 0.387527, 0.396872, 0.401036, 0.404953, 0.412222, 0.425181, 0.436786, 0.475236, 0.516739, 0.577572, 0.674152, 0.832612, 1.095862", \
                  "0.380063, 0.386341, 0.391782, 0.401136, 0.405302, 0.409223, 0.416495, 0.429457, 0.441066, 0.479523, 0.521029, 0.581860, 0.678450, 0.836910, 1.100170", \
                  "0.488921, 0.495647, 0.501438, 0.511324, 0.515693, 0.519783, 0.527326, 0.540654, 0.552498, 0.591400, 0.633090, 0.694040, 0.790700, 0.949200, 1.212480");
        }
        rise_transition (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.023329, 0.026957, 0.030337, 0.036682, 0.039720, 0.042724, 0.048579, 0.059971, 0.070911, 0.113080, 0.171370, 0.271000, 0.442080, 0.729480, 1.208980", \
                  "0.023335, 0.026964, 0.030317, 0.036667, 0.039722, 0.042709, 0.048575, 0.059967, 0.070901, 0.113080, 0.171370, 0.271000, 0.442080, 0.729480, 1.208980", \
                  "0.023316, 0.026940, 0.030308, 0.036653, 0.039705, 0.042700, 0.048552, 0.059957, 0.070886, 0.113080, 0.171370, 0.271000, 0.442080, 0.729480, 1.208980", \
                  "0.023313, 0.026929, 0.030302, 0.036646, 0.039713, 0.042690, 0.048558, 0.059956, 0.070885, 0.113080, 0.171370, 0.271000, 0.442080, 0.729480, 1.208980", \
                  "0.023300, 0.026934, 0.030302, 0.036637, 0.039693, 0.042678, 0.048546, 0.059941, 0.070880, 0.113080, 0.171380, 0.270990, 0.442090, 0.729480, 1.208970", \
                  "0.023317, 0.026938, 0.030317, 0.036661, 0.039701, 0.042701, 0.048552, 0.059940, 0.070880, 0.113070, 0.171370, 0.270990, 0.442080, 0.729480, 1.208980", \
                  "0.023310, 0.026944, 0.030314, 0.036665, 0.039714, 0.042708, 0.048562, 0.059960, 0.070890, 0.113080, 0.171370, 0.270990, 0.442080, 0.729480, 1.208980", \
                  "0.023313, 0.026942, 0.030318, 0.036664, 0.039739, 0.042713, 0.048580, 0.059970, 0.070900, 0.113080, 0.171370, 0.270990, 0.442090, 0.729480, 1.208980", \
                  "0.023308, 0.026949, 0.030329, 0.036670, 0.039750, 0.042720, 0.048580, 0.059970, 0.070900, 0.113090, 0.171370, 0.270990, 0.442080, 0.729480, 1.208980", \
                  "0.023325, 0.026954, 0.030320, 0.036680, 0.039740, 0.042720, 0.048590, 0.059980, 0.070910, 0.113090, 0.171380, 0.271000, 0.442080, 0.729480, 1.208980", \
                  "0.023320, 0.026970, 0.030330, 0.036680, 0.039750, 0.042730, 0.048590, 0.059990, 0.070920, 0.113100, 0.171390, 0.271000, 0.442080, 0.729480, 1.208980", \
                  "0.023310, 0.026970, 0.030330, 0.036680, 0.039740, 0.042740, 0.048590, 0.059990, 0.070930, 0.113110, 0.171400, 0.271000, 0.442080, 0.729470, 1.208980", \
                  "0.023310, 0.026960, 0.030350, 0.036690, 0.039750, 0.042750, 0.048610, 0.060000, 0.070950, 0.113120, 0.171410, 0.271000, 0.442080, 0.729470, 1.208970", \
                  "0.023270, 0.026930, 0.030300, 0.036680, 0.039730, 0.042730, 0.048600, 0.060000, 0.070960, 0.113140, 0.171430, 0.271020, 0.442090, 0.729470, 1.208980", \
                  "0.023250, 0.026900, 0.030300, 0.036680, 0.039730, 0.042740, 0.048590, 0.060000, 0.070960, 0.113150, 0.171430, 0.271020, 0.442090, 0.729480, 1.208970", \
                  "0.023240, 0.026900, 0.030300, 0.036660, 0.039740, 0.042720, 0.048600, 0.060010, 0.070950, 0.113150, 0.171430, 0.271030, 0.442090, 0.729480, 1.208970", \
                  "0.023230, 0.026910, 0.030290, 0.036670, 0.039730, 0.042730, 0.048600, 0.060000, 0.070950, 0.113150, 0.171440, 0.271020, 0.442080, 0.729470, 1.208980", \
                  "0.023250, 0.026890, 0.030290, 0.036660, 0.039720, 0.042730, 0.048590, 0.060000, 0.070950, 0.113150, 0.171440, 0.271020, 0.442090, 0.729480, 1.208970", \
                  "0.023240, 0.026890, 0.030280, 0.036660, 0.039720, 0.042730, 0.048590, 0.060000, 0.070950, 0.113150, 0.171440, 0.271020, 0.442090, 0.729480, 1.208970", \
                  "0.023240, 0.026890, 0.030280, 0.036650, 0.039720, 0.042710, 0.048590, 0.060000, 0.070950, 0.113150, 0.171440, 0.271020, 0.442090, 0.729480, 1.208970", \
                  "0.023220, 0.026890, 0.030270, 0.036640, 0.039720, 0.042710, 0.048590, 0.060000, 0.070950, 0.113150, 0.171440, 0.271020, 0.442090, 0.729470, 1.208970", \
                  "0.023210, 0.026860, 0.030260, 0.036640, 0.039720, 0.042710, 0.048580, 0.060000, 0.070950, 0.113140, 0.171430, 0.271030, 0.442090, 0.729470, 1.208980", \
                  "0.023220, 0.026860, 0.030260, 0.036640, 0.039710, 0.042700, 0.048580, 0.059990, 0.070940, 0.113150, 0.171440, 0.271030, 0.442090, 0.729480, 1.208980", \
                  "0.023210, 0.026860, 0.030260, 0.036630, 0.039710, 0.042690, 0.048570, 0.059980, 0.070940, 0.113140, 0.171440, 0.271030, 0.442090, 0.729480, 1.208970", \
                  "0.023200, 0.026850, 0.030240, 0.036630, 0.039700, 0.042690, 0.048560, 0.059980, 0.070930, 0.113150, 0.171440, 0.271020, 0.442090, 0.729480, 1.208980", \
                  "0.023210, 0.026800, 0.030160, 0.036500, 0.039560, 0.042530, 0.048390, 0.059760, 0.070720, 0.113000, 0.171380, 0.271010, 0.442060, 0.729460, 1.208970");
        }
        fall_transition (garace_delay_26x15_d661db8e) {
          index_1 ("0.018600, 0.057600, 0.096600, 0.174000, 0.251700, 0.290550, 0.329400, 0.368325, 0.407250, 0.446175, 0.485100, 0.562950, 0.640800, 0.951900, 0.990787, 1.000509, 1.010231, 1.029675, 1.049119, 1.068563, 1.107450, 1.146338, 1.185225, 1.224113, 1.263000, 2.507400");
          index_2 ("0.001000, 0.002432, 0.003863, 0.006725, 0.008156, 0.009587, 0.012450, 0.018175, 0.023900, 0.046800, 0.078000, 0.129600, 0.216000, 0.360000, 0.600000");
          values ("0.031363, 0.035390, 0.039015, 0.045535, 0.048561, 0.051474, 0.057046, 0.067457, 0.076767, 0.108359, 0.148478, 0.217156, 0.339310, 0.549710, 0.904760", \
                  "0.031386, 0.035406, 0.039029, 0.045561, 0.048588, 0.051498, 0.057074, 0.067476, 0.076787, 0.108371, 0.148484, 0.217158, 0.339310, 0.549700, 0.904760", \
                  "0.031420, 0.035430, 0.039050, 0.045585, 0.048608, 0.051514, 0.057084, 0.067495, 0.076804, 0.108382, 0.148490, 0.217161, 0.339300, 0.549710, 0.904760", \
                  "0.031402, 0.035422, 0.039050, 0.045589, 0.048618, 0.051535, 0.057108, 0.067521, 0.076829, 0.108406, 0.148499, 0.217164, 0.339300, 0.549710, 0.904760", \
                  "0.031479, 0.035497, 0.039118, 0.045646, 0.048672, 0.051578, 0.057148, 0.067558, 0.076864, 0.108426, 0.148510, 0.217168, 0.339300, 0.549710, 0.904760", \
                  "0.031501, 0.035537, 0.039160, 0.045700, 0.048725, 0.051636, 0.057208, 0.067611, 0.076909, 0.108446, 0.148522, 0.217171, 0.339310, 0.549710, 0.904760", \
                  "0.031487, 0.035521, 0.039154, 0.045707, 0.048747, 0.051666, 0.057243, 0.067656, 0.076957, 0.108487, 0.148539, 0.217179, 0.339310, 0.549700, 0.904760", \
                  "0.031499, 0.035527, 0.039169, 0.045712, 0.048743, 0.051668, 0.057246, 0.067672, 0.076981, 0.108516, 0.148569, 0.217192, 0.339320, 0.549700, 0.904760", \
                  "0.031514, 0.035542, 0.039176, 0.045723, 0.048755, 0.051674, 0.057254, 0.067672, 0.076991, 0.108534, 0.148588, 0.217210, 0.339330, 0.549710, 0.904760", \
                  "0.031520, 0.035540, 0.039182, 0.045738, 0.048771, 0.051685, 0.057269, 0.067689, 0.076998, 0.108546, 0.148599, 0.217220, 0.339330, 0.549710, 0.904760", \
                  "0.031528, 0.035556, 0.039196, 0.045751, 0.048785, 0.051698, 0.057284, 0.067704, 0.077015, 0.108552, 0.148608, 0.217233, 0.339340, 0.549710, 0.904760", \
                  "0.031576, 0.035608, 0.039243, 0.045785, 0.048823, 0.051741, 0.057318, 0.067737, 0.077043, 0.108567, 0.148619, 0.217240, 0.339360, 0.549730, 0.904760", \
                  "0.031629, 0.035650, 0.039286, 0.045841, 0.048872, 0.051783, 0.057368, 0.067781, 0.077080, 0.108598, 0.148625, 0.217240, 0.339360, 0.549730, 0.904770", \
                  "0.032097, 0.036091, 0.039701, 0.046205, 0.049220, 0.052125, 0.057670, 0.068041, 0.077306, 0.108740, 0.148714, 0.217280, 0.339370, 0.549750, 0.904780", \
                  "0.032191, 0.036170, 0.039785, 0.046270, 0.049286, 0.052181, 0.057724, 0.068084, 0.077344, 0.108759, 0.148729, 0.217290, 0.339370, 0.549750, 0.904780", \
                  "0.032206, 0.036192, 0.039792, 0.046294, 0.049297, 0.052197, 0.057736, 0.068094, 0.077354, 0.108769, 0.148732, 0.217290, 0.339380, 0.549740, 0.904780", \
                  "0.032239, 0.036215, 0.039825, 0.046305, 0.049313, 0.052209, 0.057747, 0.068104, 0.077366, 0.108772, 0.148735, 0.217290, 0.339380, 0.549750, 0.904780", \
                  "0.032286, 0.036263, 0.039862, 0.046345, 0.049344, 0.052242, 0.057777, 0.068130, 0.077388, 0.108785, 0.148743, 0.217290, 0.339380, 0.549740, 0.904780", \
                  "0.032335, 0.036294, 0.039892, 0.046384, 0.049381, 0.052271, 0.057810, 0.068156, 0.077410, 0.108802, 0.148751, 0.217300, 0.339380, 0.549740, 0.904780", \
                  "0.032368, 0.036342, 0.039935, 0.046426, 0.049418, 0.052311, 0.057842, 0.068184, 0.077429, 0.108815, 0.148759, 0.217310, 0.339380, 0.549740, 0.904780", \
                  "0.032469, 0.036440, 0.040030, 0.046491, 0.049492, 0.052375, 0.057911, 0.068242, 0.077475, 0.108841, 0.148776, 0.217310, 0.339390, 0.549740, 0.904790", \
                  "0.032582, 0.036545, 0.040130, 0.046574, 0.049571, 0.052456, 0.057970, 0.068290, 0.077524, 0.108869, 0.148794, 0.217330, 0.339390, 0.549750, 0.904780", \
                  "0.032697, 0.036644, 0.040219, 0.046660, 0.049647, 0.052527, 0.058039, 0.068352, 0.077577, 0.108901, 0.148814, 0.217330, 0.339390, 0.549750, 0.904790", \
                  "0.032806, 0.036741, 0.040310, 0.046764, 0.049737, 0.052614, 0.058115, 0.068415, 0.077627, 0.108937, 0.148834, 0.217350, 0.339400, 0.549750, 0.904780", \
                  "0.032910, 0.036856, 0.040419, 0.046849, 0.049825, 0.052696, 0.058199, 0.068486, 0.077687, 0.108967, 0.148855, 0.217350, 0.339410, 0.549750, 0.904780", \
                  "0.037990, 0.041795, 0.045206, 0.051305, 0.054117, 0.056823, 0.062029, 0.071812, 0.080599, 0.110830, 0.150000, 0.217980, 0.339730, 0.549890, 0.904830");
        }
      }
    }
  }
}
