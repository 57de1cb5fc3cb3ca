library ("garace_sg13g2_typ_1p20V_25C") {
  /* push-out limit: 10% above the delay at a wide margin */
  /* glitch limit: 10% of the swing */
  /* criterion: the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal) */
  /* bisection resolution: 1 ps */
  /* clock history: recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held high for 1 ns and ending before the first measured edge; each cell group says which state set its largest entry */
  /* pulse floor: a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so */
  /* constraint load: every output carries the first load of the cell's clock-to-output table while constraints and pulse widths are searched, and each cell group gives that load */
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
  lu_table_template (garace_constraint_5_3b658ceb) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.090000, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_constraint_7_ea36ca45) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.068400, 0.124585, 0.292380, 0.516360, 1.263000, 2.507400");
  }
  lu_table_template (garace_constraint_8_f3949ac4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.018600, 0.052200, 0.085800, 0.094200, 0.301080, 0.516360, 1.263000, 2.507400");
  }
  cell ("sg13g2_dfrbp_2") {
    /* run: garace characterise --kit sg13g2 --corner typ_1p20V_25C --netlist plain --cell sg13g2_dfrbp_2 --jobs 2 --families pulse at dfffe5f with ngspice-45 */
    /* constraint load: 0.001000 pF on every output */
    /* narrowed sample: pulse built here, recovery, removal, delay left to the release build */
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
        fall_constraint (garace_constraint_5_3b658ceb) {
          index_1 ("0.018600, 0.090000, 0.516360, 1.263000, 2.507400");
          values ("0.149000, 0.150000, 0.860600, 2.105000, 4.179000");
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
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("Q_N") {
      direction : output;
      function : "IQ_N";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
