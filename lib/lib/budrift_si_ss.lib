library (budrift_si_ss) {
  comment : "Budrift SI slices, measured on Magic-extracted netlists, ngspice mos_ss 1.08 V 125 C, 20 uA bias";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (budrift_si_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : budrift_si_ss;
  cell (si_inv_f1) {
    area : 45.9648;
    /* constant supply current 20.31 uA per stage (ring of 11) */
    cell_leakage_power : 21933227.0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = bias current into IN, 0 = ~0 */
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: the Metal3 line from si_bias (20 uA reference); no timing */
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.4347"); }
        cell_fall (scalar) { values ("0.4347"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    /* constant supply current 40.75 uA per stage (ring of 11) */
    cell_leakage_power : 44009317.9;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = bias current into IN, 0 = ~0 */
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: the Metal3 line from si_bias (20 uA reference); no timing */
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT1) {
      direction : output;
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.5427"); }
        cell_fall (scalar) { values ("0.5427"); }
      }
    }
    pin (OUT2) {
      direction : output;
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    /* constant supply current 61.43 uA per stage (ring of 11) */
    cell_leakage_power : 66344865.1;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = bias current into IN, 0 = ~0 */
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: the Metal3 line from si_bias (20 uA reference); no timing */
      capacitance : 0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT1) {
      direction : output;
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.6624"); }
        cell_fall (scalar) { values ("0.6624"); }
      }
    }
    pin (OUT2) {
      direction : output;
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT3) {
      direction : output;
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
