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
    cell_leakage_power : 10789.8;
    leakage_power () {
      value : 11025.4;
      when : "!A&!B&!UP&!DN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 10661;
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
            "0.899809, 1.20404, 2.18412", \
            "1.01058, 1.31482, 2.32655", \
            "1.39628, 1.70051, 2.7161" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0552266, 0.430077, 1.88099", \
            "0.0552401, 0.430135, 1.88096", \
            "0.0552404, 0.430076, 1.88107" \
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
            "1.51757, 1.78432, 2.64531", \
            "1.62913, 1.8956, 2.75622", \
            "2.00256, 2.26881, 3.12869" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0419438, 0.347388, 1.49731", \
            "0.0419892, 0.34743, 1.49732", \
            "0.0420706, 0.347509, 1.49733" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0870037, 0.0877492, 0.0993103", \
            "0.0855837, 0.0862921, 0.102437", \
            "0.0879851, 0.0886325, 0.105244" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.377139, 0.436154, 0.445823", \
            "0.378782, 0.434366, 0.443947", \
            "0.38046, 0.435945, 0.445392" \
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
            "0.996615, 1.29996, 2.31508", \
            "1.00005, 1.30387, 2.31902", \
            "1.3746, 1.67837, 2.69349" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.055218, 0.429562, 1.88061", \
            "0.0551551, 0.429656, 1.88038", \
            "0.0551427, 0.42937, 1.88059" \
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
            "1.49079, 1.76151, 2.62428", \
            "1.6021, 1.87275, 2.7354", \
            "1.98606, 2.25666, 3.119" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0410067, 0.35213, 1.49874", \
            "0.0409994, 0.352191, 1.49873", \
            "0.0410762, 0.352301, 1.49863" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.100337, 0.100855, 0.100992", \
            "0.0855662, 0.0861706, 0.0863198", \
            "0.0874599, 0.0880663, 0.0882071" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.374727, 0.432939, 0.443147", \
            "0.374909, 0.431546, 0.441695", \
            "0.376673, 0.433124, 0.44312" \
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
      capacitance : 0.0116886;
      rise_capacitance : 0.0118806;
      rise_capacitance_range (0.00952522, 0.0137287);
      fall_capacitance : 0.0114967;
      fall_capacitance_range (0.00954523, 0.0135309);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0258209, 0.0251295, 0.0271742" \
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
      capacitance : 0.0116984;
      rise_capacitance : 0.0120796;
      rise_capacitance_range (0.00971921, 0.0137734);
      fall_capacitance : 0.0113173;
      fall_capacitance_range (0.00981472, 0.0134512);
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0466076, 0.0568795, 0.0586305" \
          );
        }
      }
    }
  }
}
