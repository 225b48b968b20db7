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
    cell_leakage_power : 2510.77;
    leakage_power () {
      value : 2585.36;
      when : "!A&!B&!UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2469.27;
      when : "!A&!B&UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2477.69;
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
            "0.552488, 0.74688, 1.39426", \
            "0.641806, 0.83619, 1.48441", \
            "0.91019, 1.1046, 1.75278" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0350698, 0.277733, 1.2168", \
            "0.0350464, 0.27772, 1.21657", \
            "0.0350637, 0.277693, 1.21656" \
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
            "0.931555, 1.09372, 1.60788", \
            "1.02064, 1.18268, 1.69667", \
            "1.27937, 1.4413, 1.9549" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0263642, 0.210076, 0.902351", \
            "0.0263838, 0.2101, 0.902342", \
            "0.0264297, 0.21015, 0.902342" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.107835, 0.108691, 0.109615", \
            "0.105933, 0.106759, 0.107903", \
            "0.114798, 0.115573, 0.116639" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.474612, 0.54085, 0.551869", \
            "0.472701, 0.53887, 0.549826", \
            "0.480674, 0.54678, 0.557615" \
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
            "0.544915, 0.73903, 1.38694", \
            "0.634627, 0.828779, 1.4767", \
            "0.894129, 1.08825, 1.73621" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0350644, 0.277522, 1.21644", \
            "0.0350628, 0.277393, 1.21629", \
            "0.035045, 0.277415, 1.21614" \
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
            "0.917698, 1.08233, 1.59786", \
            "1.00733, 1.17196, 1.68745", \
            "1.2744, 1.43899, 1.95428" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0257801, 0.213062, 0.903273", \
            "0.0257844, 0.2131, 0.903278", \
            "0.0258208, 0.213154, 0.903275" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.108847, 0.109556, 0.109635", \
            "0.106554, 0.107272, 0.10736", \
            "0.114994, 0.115714, 0.115792" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.47006, 0.538116, 0.550032", \
            "0.468061, 0.536014, 0.547876", \
            "0.476312, 0.544115, 0.55585" \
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
      capacitance : 0.0126121;
      rise_capacitance : 0.0129161;
      rise_capacitance_range (0.0101176, 0.0147606);
      fall_capacitance : 0.012308;
      fall_capacitance_range (0.0100918, 0.0142547);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0322112, 0.0311338, 0.0374908" \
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
      capacitance : 0.0124218;
      rise_capacitance : 0.0127589;
      rise_capacitance_range (0.0103018, 0.0150129);
      fall_capacitance : 0.0120846;
      fall_capacitance_range (0.0103556, 0.0139749);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0708433, 0.0705591, 0.0764544" \
          );
        }
      }
    }
  }
}
