library (budrift_pfd_ss) {
  comment : "Budrift CMOS row cells, ngspice mos_ss 1.08 V 125 C, tanh input edges";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (budrift_pfd_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : budrift_pfd_ss;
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
    cell_leakage_power : 10789.9;
    leakage_power () {
      value : 11025.6;
      when : "!A&!B&!UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 10660.9;
      when : "!A&!B&UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 10683.2;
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
            "0.900089, 1.20425, 2.18429", \
            "1.01086, 1.31503, 2.32672", \
            "1.39656, 1.70073, 2.71633" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0553799, 0.430327, 1.8812", \
            "0.0553889, 0.430281, 1.8812", \
            "0.0553958, 0.430355, 1.88117" \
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
            "1.51799, 1.78455, 2.6455", \
            "1.62955, 1.89583, 2.75641", \
            "2.00297, 2.26903, 3.12888" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.042067, 0.347444, 1.49745", \
            "0.0421124, 0.347487, 1.49743", \
            "0.0421872, 0.347564, 1.49748" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.087025, 0.0877707, 0.0993298", \
            "0.0856052, 0.0863137, 0.10246", \
            "0.0880063, 0.088654, 0.105267" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.377184, 0.436184, 0.445846", \
            "0.37883, 0.434396, 0.443969", \
            "0.380508, 0.435974, 0.445415" \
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
            "0.996879, 1.30012, 2.31523", \
            "1.00032, 1.30403, 2.31916", \
            "1.37487, 1.67852, 2.69362" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0553732, 0.429648, 1.88075", \
            "0.0553247, 0.429757, 1.88065", \
            "0.0553447, 0.429849, 1.88076" \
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
            "1.49104, 1.76159, 2.62441", \
            "1.60234, 1.87283, 2.73553", \
            "1.98631, 2.25674, 3.11913" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0411085, 0.352247, 1.49892", \
            "0.0411564, 0.352308, 1.49889", \
            "0.0411775, 0.352417, 1.49894" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.10035, 0.100867, 0.100999", \
            "0.0855787, 0.0861816, 0.0863263", \
            "0.0874723, 0.0880773, 0.0882136" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.374768, 0.432963, 0.443167", \
            "0.37495, 0.43157, 0.441716", \
            "0.376713, 0.433148, 0.443142" \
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
      capacitance : 0.0116892;
      rise_capacitance : 0.0118807;
      rise_capacitance_range (0.00952485, 0.0137288);
      fall_capacitance : 0.0114977;
      fall_capacitance_range (0.00954483, 0.0135309);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0258211, 0.0251295, 0.0271742" \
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
      capacitance : 0.0116986;
      rise_capacitance : 0.0120795;
      rise_capacitance_range (0.00972014, 0.0137735);
      fall_capacitance : 0.0113177;
      fall_capacitance_range (0.00981469, 0.0134513);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0466115, 0.0568796, 0.0586307" \
          );
        }
      }
    }
  }
}
