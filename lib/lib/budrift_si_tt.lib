library (budrift_si_tt) {
  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_tt 1.2 V 25 C, bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. Written by char/si/liberty.py from char/si_logic/libchar.py";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (budrift_si_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : budrift_si_tt;
  /* delay/transition vs input slew (20-80 %) at the fixed current-mode load */
  lu_table_template (si_slew) {
    variable_1 : input_net_transition;
    index_1 ("0.0300, 0.1500, 0.4000, 1.0000");
  }
  /* latch setup/hold vs the slew of the related (clocking) input */
  lu_table_template (si_sh) {
    variable_1 : related_pin_transition;
    index_1 ("0.0300, 0.1500, 0.4000, 1.0000");
  }
  cell (si_inv_f1) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 20.86 uA mean over the input states; ripple p-p 4.7 uA at slew 0.03 ns */
    cell_leakage_power : 25029.67;
    leakage_power () {
      when : "!IN";
      value : 24377.86;
    }
    leakage_power () {
      when : "IN";
      value : 25681.48;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.4418, 0.4476, 0.4808, 0.6065"); }
        rise_transition (si_slew) { values ("0.7534, 0.7467, 0.7498, 0.7987"); }
        cell_fall (si_slew) { values ("0.3785, 0.3884, 0.4230, 0.5023"); }
        fall_transition (si_slew) { values ("0.1314, 0.1317, 0.1324, 0.2543"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    dont_touch : true;
    /* supply current 42.16 uA mean over the input states; ripple p-p 10.1 uA at slew 0.03 ns */
    cell_leakage_power : 50588.48;
    leakage_power () {
      when : "!IN";
      value : 48484.45;
    }
    leakage_power () {
      when : "IN";
      value : 52692.51;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT1) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5150, 0.5195, 0.5451, 0.6639"); }
        rise_transition (si_slew) { values ("0.8367, 0.8170, 0.7960, 0.8163"); }
        cell_fall (si_slew) { values ("0.5447, 0.5526, 0.5825, 0.6809"); }
        fall_transition (si_slew) { values ("0.1845, 0.1849, 0.1860, 0.2450"); }
      }
    }
    pin (OUT2) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.4717, 0.4769, 0.5081, 0.6395"); }
        rise_transition (si_slew) { values ("0.8042, 0.7912, 0.7834, 0.8230"); }
        cell_fall (si_slew) { values ("0.5357, 0.5436, 0.5736, 0.6718"); }
        fall_transition (si_slew) { values ("0.1823, 0.1826, 0.1836, 0.2440"); }
      }
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 63.80 uA mean over the input states; ripple p-p 14.4 uA at slew 0.03 ns */
    cell_leakage_power : 76560.52;
    leakage_power () {
      when : "!IN";
      value : 72392.82;
    }
    leakage_power () {
      when : "IN";
      value : 80728.22;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT1) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5638, 0.5675, 0.5895, 0.7007"); }
        rise_transition (si_slew) { values ("0.8756, 0.8480, 0.8166, 0.8358"); }
        cell_fall (si_slew) { values ("0.7213, 0.7279, 0.7544, 0.8485"); }
        fall_transition (si_slew) { values ("0.2424, 0.2428, 0.2441, 0.2616"); }
      }
    }
    pin (OUT2) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5193, 0.5236, 0.5495, 0.6737"); }
        rise_transition (si_slew) { values ("0.8549, 0.8337, 0.8150, 0.8523"); }
        cell_fall (si_slew) { values ("0.7106, 0.7172, 0.7437, 0.8383"); }
        fall_transition (si_slew) { values ("0.2392, 0.2397, 0.2409, 0.2590"); }
      }
    }
    pin (OUT3) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5329, 0.5370, 0.5614, 0.6811"); }
        rise_transition (si_slew) { values ("0.8595, 0.8366, 0.8134, 0.8436"); }
        cell_fall (si_slew) { values ("0.7129, 0.7195, 0.7460, 0.8405"); }
        fall_transition (si_slew) { values ("0.2415, 0.2419, 0.2431, 0.2611"); }
      }
    }
  }
  cell (si_nor2_f1) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 21.06 uA mean over the input states; ripple p-p 4.4 uA at slew 0.03 ns */
    cell_leakage_power : 25272.67;
    leakage_power () {
      when : "!A&!B";
      value : 24355.65;
    }
    leakage_power () {
      when : "!A&B";
      value : 25729.61;
    }
    leakage_power () {
      when : "A&!B";
      value : 25732.76;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!(A|B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5455, 0.5493, 0.5711, 0.6763"); }
        rise_transition (si_slew) { values ("0.8570, 0.8342, 0.8059, 0.7984"); }
        cell_fall (si_slew) { values ("0.3953, 0.4052, 0.4395, 0.5257"); }
        fall_transition (si_slew) { values ("0.1552, 0.1556, 0.1567, 0.2811"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5437, 0.5472, 0.5706, 0.6759"); }
        rise_transition (si_slew) { values ("0.8583, 0.8357, 0.8069, 0.7964"); }
        cell_fall (si_slew) { values ("0.3790, 0.3892, 0.4241, 0.5097"); }
        fall_transition (si_slew) { values ("0.1525, 0.1529, 0.1537, 0.2821"); }
      }
    }
  }
  cell (si_nor3_f1) {
    area : 77.4144;
    dont_touch : true;
    /* supply current 21.13 uA mean over the input states; ripple p-p 4.4 uA at slew 0.03 ns */
    cell_leakage_power : 25358.10;
    leakage_power () {
      when : "!A&!B&!C";
      value : 24351.29;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 25697.74;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 25692.54;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 25690.82;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!(A|B|C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5024, 0.5049, 0.5226, 0.5999"); }
        rise_transition (si_slew) { values ("0.8312, 0.8068, 0.7716, 0.7571"); }
        cell_fall (si_slew) { values ("0.3200, 0.3318, 0.3717, 0.4654"); }
        fall_transition (si_slew) { values ("0.1752, 0.1755, 0.1790, 0.3733"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5039, 0.5064, 0.5258, 0.6029"); }
        rise_transition (si_slew) { values ("0.8308, 0.8062, 0.7710, 0.7576"); }
        cell_fall (si_slew) { values ("0.3264, 0.3380, 0.3772, 0.4728"); }
        fall_transition (si_slew) { values ("0.1761, 0.1765, 0.1793, 0.3674"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5102, 0.5126, 0.5319, 0.6087"); }
        rise_transition (si_slew) { values ("0.8308, 0.8053, 0.7702, 0.7594"); }
        cell_fall (si_slew) { values ("0.3515, 0.3626, 0.4019, 0.4978"); }
        fall_transition (si_slew) { values ("0.1801, 0.1805, 0.1820, 0.3535"); }
      }
    }
  }
  cell (si_nor2_f2) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 42.77 uA mean over the input states; ripple p-p 9.8 uA at slew 0.03 ns */
    cell_leakage_power : 51319.36;
    leakage_power () {
      when : "!A&!B";
      value : 48313.41;
    }
    leakage_power () {
      when : "!A&B";
      value : 52817.30;
    }
    leakage_power () {
      when : "A&!B";
      value : 52827.36;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT1) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!(A|B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5984, 0.6016, 0.6212, 0.7238"); }
        rise_transition (si_slew) { values ("0.9231, 0.8898, 0.8368, 0.8064"); }
        cell_fall (si_slew) { values ("0.5513, 0.5594, 0.5895, 0.6899"); }
        fall_transition (si_slew) { values ("0.2063, 0.2067, 0.2080, 0.2682"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5992, 0.6025, 0.6240, 0.7267"); }
        rise_transition (si_slew) { values ("0.9231, 0.8899, 0.8376, 0.8101"); }
        cell_fall (si_slew) { values ("0.5589, 0.5668, 0.5962, 0.6960"); }
        fall_transition (si_slew) { values ("0.2050, 0.2051, 0.2051, 0.2535"); }
      }
    }
    pin (OUT2) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!(A|B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5565, 0.5603, 0.5826, 0.6954"); }
        rise_transition (si_slew) { values ("0.8799, 0.8533, 0.8151, 0.8072"); }
        cell_fall (si_slew) { values ("0.5405, 0.5486, 0.5788, 0.6790"); }
        fall_transition (si_slew) { values ("0.2011, 0.2015, 0.2025, 0.2651"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5573, 0.5612, 0.5855, 0.6983"); }
        rise_transition (si_slew) { values ("0.8807, 0.8540, 0.8164, 0.8109"); }
        cell_fall (si_slew) { values ("0.5481, 0.5560, 0.5855, 0.6851"); }
        fall_transition (si_slew) { values ("0.2000, 0.2001, 0.2000, 0.2519"); }
      }
    }
  }
  cell (si_nor3_f2) {
    area : 125.7984;
    dont_touch : true;
    /* supply current 43.11 uA mean over the input states; ripple p-p 9.5 uA at slew 0.03 ns */
    cell_leakage_power : 51727.23;
    leakage_power () {
      when : "!A&!B&!C";
      value : 48218.29;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 52881.05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 52880.37;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 52929.20;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT1) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!(A|B|C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6661, 0.6687, 0.6847, 0.7745"); }
        rise_transition (si_slew) { values ("0.9946, 0.9514, 0.8719, 0.8073"); }
        cell_fall (si_slew) { values ("0.5780, 0.5860, 0.6159, 0.7183"); }
        fall_transition (si_slew) { values ("0.2334, 0.2339, 0.2351, 0.2866"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6673, 0.6696, 0.6878, 0.7778"); }
        rise_transition (si_slew) { values ("0.9954, 0.9525, 0.8737, 0.8108"); }
        cell_fall (si_slew) { values ("0.5785, 0.5863, 0.6155, 0.7165"); }
        fall_transition (si_slew) { values ("0.2280, 0.2280, 0.2280, 0.2703"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6865, 0.6889, 0.7059, 0.7938"); }
        rise_transition (si_slew) { values ("1.0113, 0.9658, 0.8806, 0.8117"); }
        cell_fall (si_slew) { values ("0.6074, 0.6150, 0.6454, 0.7451"); }
        fall_transition (si_slew) { values ("0.2404, 0.2404, 0.2405, 0.2739"); }
      }
    }
    pin (OUT2) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!(A|B|C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6300, 0.6329, 0.6507, 0.7481"); }
        rise_transition (si_slew) { values ("0.9521, 0.9138, 0.8474, 0.8028"); }
        cell_fall (si_slew) { values ("0.5674, 0.5753, 0.6053, 0.7076"); }
        fall_transition (si_slew) { values ("0.2258, 0.2262, 0.2274, 0.2819"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6266, 0.6296, 0.6496, 0.7478"); }
        rise_transition (si_slew) { values ("0.9468, 0.9098, 0.8457, 0.8041"); }
        cell_fall (si_slew) { values ("0.5660, 0.5738, 0.6032, 0.7041"); }
        fall_transition (si_slew) { values ("0.2218, 0.2218, 0.2218, 0.2679"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6553, 0.6580, 0.6765, 0.7713"); }
        rise_transition (si_slew) { values ("0.9784, 0.9364, 0.8620, 0.8101"); }
        cell_fall (si_slew) { values ("0.5987, 0.6064, 0.6368, 0.7364"); }
        fall_transition (si_slew) { values ("0.2319, 0.2320, 0.2322, 0.2690"); }
      }
    }
  }
  cell (si_latch_rs) {
    area : 74.9952;
    dont_touch : true;
    /* supply current 48.92 uA mean over the input states; ripple p-p 5.7 uA at slew 0.03 ns */
    cell_leakage_power : 58705.07;
    leakage_power () {
      when : "!S&!R";
      value : 57979.97;
    }
    leakage_power () {
      when : "!S&R";
      value : 58658.87;
    }
    leakage_power () {
      when : "S&!R";
      value : 59476.35;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) {
      preset : "S";
      clear : "R";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
    }
    pin (S) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* S release vs R release (both asserted before); bisection, 10 % push-out */
      timing () {
        related_pin : "R";
        timing_type : non_seq_setup_falling;
        fall_constraint (si_sh) { values ("0.0664, 0.0664, 0.0869, 0.2510"); }
      }
      /* S release vs R release (both asserted before); bisection, 10 % push-out */
      timing () {
        related_pin : "R";
        timing_type : non_seq_hold_falling;
        fall_constraint (si_sh) { values ("0.0596, 0.0596, 0.0596, 0.0596"); }
      }
    }
    pin (R) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (si_slew) { values ("1.3899, 1.3884, 1.3949, 1.4615"); }
        rise_transition (si_slew) { values ("1.6229, 1.6252, 1.5866, 1.2858"); }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (si_slew) { values ("1.8987, 1.8988, 1.9014, 1.9116"); }
        fall_transition (si_slew) { values ("0.5564, 0.5573, 0.5618, 0.5817"); }
      }
    }
    pin (QB) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (si_slew) { values ("1.9835, 1.9835, 1.9853, 1.9914"); }
        fall_transition (si_slew) { values ("0.5615, 0.5624, 0.5662, 0.5841"); }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (si_slew) { values ("1.3663, 1.3664, 1.3802, 1.4570"); }
        rise_transition (si_slew) { values ("1.5891, 1.5875, 1.5290, 1.2283"); }
      }
    }
  }
  cell (si_vi) {
    area : 36.2880;
    dont_touch : true;
    /* supply current 20.77 uA mean over the input states; ripple p-p 55.4 uA at slew 0.03 ns */
    cell_leakage_power : 24919.86;
    leakage_power () {
      when : "!IN";
      value : 24372.25;
    }
    leakage_power () {
      when : "IN";
      value : 25467.48;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* voltage input (CMOS levels) */
      capacitance : 0.00228;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next SI input */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.0259, 0.0325, 0.0526, 0.1323"); }
        rise_transition (si_slew) { values ("0.5817, 0.6046, 0.6159, 0.6607"); }
        cell_fall (si_slew) { values ("0.0026, 0.0034, -0.0029, -0.0266"); }
        fall_transition (si_slew) { values ("0.0025, 0.0198, 0.0582, 0.1534"); }
      }
    }
  }
  cell (si_iv) {
    area : 48.3840;
    dont_touch : true;
    /* supply current 11.58 uA mean over the input states; ripple p-p 35.2 uA at slew 0.03 ns */
    cell_leakage_power : 13900.01;
    leakage_power () {
      when : "!IN";
      value : 2417.09;
    }
    leakage_power () {
      when : "IN";
      value : 25382.93;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0 */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : input;
      /* analog bias: gate of the PMOS current sources, the Metal3 VBP line from si_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      /* voltage output (CMOS levels) */
      function : "!IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.9056, 0.9228, 0.9900, 1.2132"); }
        rise_transition (si_slew) { values ("1.3075, 1.3060, 1.3029, 1.3372"); }
        cell_fall (si_slew) { values ("0.6854, 0.6853, 0.6851, 0.7092"); }
        fall_transition (si_slew) { values ("0.6197, 0.6197, 0.6191, 0.7056"); }
      }
    }
  }
  cell (si_bias) {
    area : 31.4496;
    dont_touch : true;
    /* supply current 20.00 uA with the 20 uA reference drawn out of VBP (VBP = 0.681 V) */
    cell_leakage_power : 24000.00;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (VBP) {
      direction : inout;
      /* analog: the reference current (20 uA) is drawn out of this node; it is the VBP bias line of every abutting slice; no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (si_cascode_bias) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 40.00 uA with 20 uA drawn out of VBP and of VBPC (VBP = 0.668 V, VBPC = 0.501 V) */
    cell_leakage_power : 48000.00;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (VBP) {
      direction : inout;
      /* analog: reference current (20 uA) drawn out of this node; gate line of the M3 copies (Metal3 bias track 0); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBPC) {
      direction : inout;
      /* analog: a second 20 uA drawn out of this node; gate line of the cascode devices (Metal3 bias track 1); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (si_dco_bank_lo) {
    area : 60.4800;
    dont_touch : true;
    /* supply current of this half with the bank's unit current Iu = 3 uA into IREF; per own code state, mean over the other half's states */
    cell_leakage_power : 24474.35;
    leakage_power () {
      when : "!B0&!B1";
      value : 20729.09;
    }
    leakage_power () {
      when : "B0&!B1";
      value : 23236.85;
    }
    leakage_power () {
      when : "!B0&B1";
      value : 25727.88;
    }
    leakage_power () {
      when : "B0&B1";
      value : 28203.59;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IREF) {
      direction : input;
      /* analog: the unit current Iu (3 uA nominal) into the bank's NMOS reference diode (si_dco_bank_lo), the mirror gate line (Metal3 track 2); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.00223;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.00421;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : inout;
      /* analog output: the VBP bias line, (2 + code) x Iu through the PMOS diodes, mirrored 1:1 into every slice's M3; no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (si_dco_bank_hi) {
    area : 130.6368;
    dont_touch : true;
    /* supply current of this half with the bank's unit current Iu = 3 uA into IREF; per own code state, mean over the other half's states */
    cell_leakage_power : 12237.18;
    leakage_power () {
      when : "!B2&!B3";
      value : 4714.01;
    }
    leakage_power () {
      when : "B2&!B3";
      value : 9812.67;
    }
    leakage_power () {
      when : "!B2&B3";
      value : 14779.88;
    }
    leakage_power () {
      when : "B2&B3";
      value : 19642.15;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IREF) {
      direction : input;
      /* analog: the unit current Iu (3 uA nominal) into the bank's NMOS reference diode (si_dco_bank_lo), the mirror gate line (Metal3 track 2); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.00824;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.01621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : inout;
      /* analog output: the VBP bias line, (2 + code) x Iu through the PMOS diodes, mirrored 1:1 into every slice's M3; no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
