library (budrift_pfd_ff) {
  comment : "Budrift CMOS row cells, ngspice mos_ff 1.32 V -40 C, tanh input edges";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (budrift_pfd_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : budrift_pfd_ff;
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
    cell_leakage_power : 5027.17;
    leakage_power () {
      value : 5129.46;
      when : "!A&!B&!UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 4925.8;
      when : "!A&!B&UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 5026.25;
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
            "0.367377, 0.493917, 0.90537", \
            "0.433061, 0.5596, 0.971038", \
            "0.622623, 0.74917, 1.1607" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0239818, 0.178873, 0.780479", \
            "0.0239556, 0.178892, 0.779988", \
            "0.0239783, 0.178872, 0.780208" \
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
            "0.61335, 0.721161, 1.06446", \
            "0.67836, 0.786077, 1.12927", \
            "0.8616, 0.969272, 1.31228" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0175498, 0.143239, 0.617993", \
            "0.017565, 0.143251, 0.618003", \
            "0.0175852, 0.143276, 0.618003" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.132288, 0.133168, 0.133563", \
            "0.13149, 0.132344, 0.132725", \
            "0.166896, 0.167706, 0.168029" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.584493, 0.66525, 0.679606", \
            "0.583723, 0.664413, 0.678696", \
            "0.617976, 0.698626, 0.712814" \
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
            "0.362476, 0.4888, 0.900174", \
            "0.427782, 0.554123, 0.965348", \
            "0.611331, 0.737656, 1.14894" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0239721, 0.17865, 0.780276", \
            "0.023944, 0.178687, 0.779707", \
            "0.023935, 0.178659, 0.77993" \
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
            "0.60632, 0.715403, 1.05962", \
            "0.672082, 0.781152, 1.12532", \
            "0.860954, 0.970013, 1.31411" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0171503, 0.144948, 0.618553", \
            "0.0171621, 0.144969, 0.618562", \
            "0.0171765, 0.144991, 0.618531" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.133264, 0.133995, 0.134108", \
            "0.132702, 0.133437, 0.133544", \
            "0.167632, 0.168368, 0.168493" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.579304, 0.662664, 0.678455", \
            "0.578329, 0.661596, 0.677316", \
            "0.613143, 0.696271, 0.711889" \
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
      capacitance : 0.0133597;
      rise_capacitance : 0.0137895;
      rise_capacitance_range (0.0108774, 0.0156984);
      fall_capacitance : 0.0129299;
      fall_capacitance_range (0.0107817, 0.0148352);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.039334, 0.0393429, 0.0636055" \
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
      capacitance : 0.0132688;
      rise_capacitance : 0.0136849;
      rise_capacitance_range (0.0110445, 0.0163341);
      fall_capacitance : 0.0128527;
      fall_capacitance_range (0.0110266, 0.0145532);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0874612, 0.0876084, 0.110447" \
          );
        }
      }
    }
  }
}
