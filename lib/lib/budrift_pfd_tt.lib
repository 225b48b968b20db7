library (budrift_pfd_tt) {
  comment : "Budrift CMOS row cells, ngspice mos_tt 1.2 V 25 C, tanh input edges";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (budrift_pfd_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : budrift_pfd_tt;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_constraint_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  cell (pfd) {
    area : 745.114;
    cell_footprint : "pfd";
    cell_leakage_power : 2511;
    leakage_power () {
      value : 2585.64;
      when : "!A&!B&!UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2469.81;
      when : "!A&!B&UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2477.54;
      when : "!A&!B&!UP&DN";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("A B", "IUP IDN") {
      table : "\
        R ~R : L L : H L, \
        R ~R : H L : H L, \
        R ~R : L H : L L, \
        ~R R : L L : L H, \
        ~R R : L H : L H, \
        ~R R : H L : L L, \
        R R : - - : L L, \
        ~R ~R : - - : N N";
    }
    pin (UP) {
      direction : "output";
      state_function : "IUP";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.552314, 0.746744, 1.39403", \
            "0.641631, 0.836059, 1.48431", \
            "0.91002, 1.10446, 1.75266" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0349624, 0.277591, 1.2165", \
            "0.034952, 0.277613, 1.2165", \
            "0.0349554, 0.277684, 1.21651" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.9313, 1.09359, 1.60776", \
            "1.02038, 1.18254, 1.69656", \
            "1.27912, 1.44117, 1.95478" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0262918, 0.210044, 0.90228", \
            "0.0263112, 0.210068, 0.902272", \
            "0.0263579, 0.210118, 0.902281" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.107809, 0.108665, 0.109593", \
            "0.105908, 0.106733, 0.107883", \
            "0.114773, 0.115547, 0.116618" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.474554, 0.540814, 0.551842", \
            "0.472642, 0.538834, 0.549799", \
            "0.480616, 0.546744, 0.557588" \
          );
        }
      }
    }
    pin (DN) {
      direction : "output";
      state_function : "IDN";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.544749, 0.738928, 1.38685", \
            "0.63446, 0.828679, 1.47666", \
            "0.893963, 1.08814, 1.73612" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0349538, 0.277411, 1.21631", \
            "0.0349537, 0.277286, 1.2164", \
            "0.0349358, 0.277275, 1.21625" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.917546, 1.08229, 1.59779", \
            "1.00718, 1.17191, 1.68738", \
            "1.27425, 1.43894, 1.95421" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0257046, 0.212993, 0.903145", \
            "0.0257123, 0.213031, 0.903138", \
            "0.0257423, 0.213088, 0.903152" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.108832, 0.109542, 0.109627", \
            "0.106539, 0.107259, 0.107352", \
            "0.114979, 0.1157, 0.115785" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.470011, 0.538087, 0.550007", \
            "0.468012, 0.535985, 0.54785", \
            "0.476263, 0.544086, 0.555824" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0126119;
      rise_capacitance : 0.012916;
      rise_capacitance_range (0.0101179, 0.0147604);
      fall_capacitance : 0.0123077;
      fall_capacitance_range (0.0100958, 0.0142471);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0322112, 0.0311338, 0.0374909" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0124222;
      rise_capacitance : 0.0127592;
      rise_capacitance_range (0.010302, 0.0150131);
      fall_capacitance : 0.0120851;
      fall_capacitance_range (0.0103603, 0.0139812);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0708433, 0.070559, 0.076455" \
          );
        }
      }
    }
  }
}
