library (budrift_si_tt) {
  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_tt 1.2 V 25 C, bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. Written by char/si/liberty.py from char/si/libchar.py";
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
  /* si_tdc_slice: delay/transition at 2 input slews (CI time) */
  lu_table_template (si_slew_si_tdc_slice) {
    variable_1 : input_net_transition;
    index_1 ("0.1500, 1.0000");
  }
  /* si_bbpd: delay/transition at 2 input slews (CI time) */
  lu_table_template (si_slew_si_bbpd) {
    variable_1 : input_net_transition;
    index_1 ("0.1500, 1.0000");
  }
  cell (si_inv_f1) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 20.68 uA mean over the input states; ripple p-p 4.8 uA at slew 0.03 ns */
    cell_leakage_power : 24819.18;
    leakage_power () {
      when : "!IN";
      value : 24414.02;
    }
    leakage_power () {
      when : "IN";
      value : 25224.34;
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
        cell_rise (si_slew) { values ("0.4619, 0.4678, 0.5026, 0.6389"); }
        rise_transition (si_slew) { values ("0.7808, 0.7716, 0.7644, 0.7384"); }
        cell_fall (si_slew) { values ("0.3785, 0.3884, 0.4247, 0.5039"); }
        fall_transition (si_slew) { values ("0.1295, 0.1294, 0.1294, 0.2432"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    dont_touch : true;
    /* supply current 41.37 uA mean over the input states; ripple p-p 10.9 uA at slew 0.03 ns */
    cell_leakage_power : 49638.97;
    leakage_power () {
      when : "!IN";
      value : 48828.00;
    }
    leakage_power () {
      when : "IN";
      value : 50449.93;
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
        cell_rise (si_slew) { values ("0.5822, 0.5870, 0.6151, 0.7477"); }
        rise_transition (si_slew) { values ("0.9574, 0.9351, 0.8994, 0.8053"); }
        cell_fall (si_slew) { values ("0.5447, 0.5526, 0.5843, 0.6827"); }
        fall_transition (si_slew) { values ("0.1814, 0.1815, 0.1816, 0.2363"); }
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
        cell_rise (si_slew) { values ("0.5364, 0.5419, 0.5734, 0.7193"); }
        rise_transition (si_slew) { values ("0.9198, 0.9033, 0.8805, 0.8063"); }
        cell_fall (si_slew) { values ("0.5357, 0.5436, 0.5753, 0.6735"); }
        fall_transition (si_slew) { values ("0.1796, 0.1797, 0.1796, 0.2357"); }
      }
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 62.06 uA mean over the input states; ripple p-p 16.9 uA at slew 0.03 ns */
    cell_leakage_power : 74469.90;
    leakage_power () {
      when : "!IN";
      value : 73240.85;
    }
    leakage_power () {
      when : "IN";
      value : 75698.95;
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
        cell_rise (si_slew) { values ("0.6942, 0.6986, 0.7239, 0.8459"); }
        rise_transition (si_slew) { values ("1.1402, 1.1084, 1.0440, 0.8941"); }
        cell_fall (si_slew) { values ("0.7213, 0.7279, 0.7561, 0.8504"); }
        fall_transition (si_slew) { values ("0.2386, 0.2387, 0.2387, 0.2509"); }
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
        cell_rise (si_slew) { values ("0.6436, 0.6484, 0.6761, 0.8126"); }
        rise_transition (si_slew) { values ("1.1085, 1.0824, 1.0341, 0.9032"); }
        cell_fall (si_slew) { values ("0.7106, 0.7172, 0.7454, 0.8402"); }
        fall_transition (si_slew) { values ("0.2360, 0.2360, 0.2360, 0.2486"); }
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
        cell_rise (si_slew) { values ("0.6592, 0.6638, 0.6907, 0.8221"); }
        rise_transition (si_slew) { values ("1.1118, 1.0840, 1.0304, 0.8936"); }
        cell_fall (si_slew) { values ("0.7129, 0.7195, 0.7477, 0.8423"); }
        fall_transition (si_slew) { values ("0.2381, 0.2381, 0.2381, 0.2506"); }
      }
    }
  }
  cell (si_nor2_f1) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 20.80 uA mean over the input states; ripple p-p 4.5 uA at slew 0.03 ns */
    cell_leakage_power : 24954.17;
    leakage_power () {
      when : "!A&!B";
      value : 24414.02;
    }
    leakage_power () {
      when : "!A&B";
      value : 25224.24;
    }
    leakage_power () {
      when : "A&!B";
      value : 25224.25;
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
        cell_rise (si_slew) { values ("0.5788, 0.5828, 0.6075, 0.7252"); }
        rise_transition (si_slew) { values ("0.9000, 0.8737, 0.8324, 0.7526"); }
        cell_fall (si_slew) { values ("0.3953, 0.4052, 0.4412, 0.5274"); }
        fall_transition (si_slew) { values ("0.1520, 0.1520, 0.1521, 0.2683"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5765, 0.5806, 0.6053, 0.7229"); }
        rise_transition (si_slew) { values ("0.9023, 0.8760, 0.8344, 0.7532"); }
        cell_fall (si_slew) { values ("0.3794, 0.3895, 0.4263, 0.5107"); }
        fall_transition (si_slew) { values ("0.1498, 0.1498, 0.1495, 0.2742"); }
      }
    }
  }
  cell (si_nor3_f1) {
    area : 77.4144;
    dont_touch : true;
    /* supply current 20.83 uA mean over the input states; ripple p-p 4.5 uA at slew 0.03 ns */
    cell_leakage_power : 24997.39;
    leakage_power () {
      when : "!A&!B&!C";
      value : 24414.02;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 25191.83;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 25191.82;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 25191.88;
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
        cell_rise (si_slew) { values ("0.5634, 0.5665, 0.5870, 0.6827"); }
        rise_transition (si_slew) { values ("0.8965, 0.8662, 0.8163, 0.7387"); }
        cell_fall (si_slew) { values ("0.3537, 0.3648, 0.4040, 0.5007"); }
        fall_transition (si_slew) { values ("0.1773, 0.1772, 0.1777, 0.3423"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5553, 0.5583, 0.5788, 0.6749"); }
        rise_transition (si_slew) { values ("0.8943, 0.8648, 0.8159, 0.7380"); }
        cell_fall (si_slew) { values ("0.3288, 0.3403, 0.3813, 0.4760"); }
        fall_transition (si_slew) { values ("0.1731, 0.1731, 0.1749, 0.3550"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5539, 0.5569, 0.5774, 0.6736"); }
        rise_transition (si_slew) { values ("0.8941, 0.8649, 0.8160, 0.7380"); }
        cell_fall (si_slew) { values ("0.3237, 0.3354, 0.3768, 0.4708"); }
        fall_transition (si_slew) { values ("0.1722, 0.1721, 0.1744, 0.3578"); }
      }
    }
  }
  cell (si_nor2_f2) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 41.59 uA mean over the input states; ripple p-p 10.7 uA at slew 0.03 ns */
    cell_leakage_power : 49909.69;
    leakage_power () {
      when : "!A&!B";
      value : 48827.99;
    }
    leakage_power () {
      when : "!A&B";
      value : 50450.52;
    }
    leakage_power () {
      when : "A&!B";
      value : 50450.57;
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
        cell_rise (si_slew) { values ("0.6920, 0.6958, 0.7194, 0.8339"); }
        rise_transition (si_slew) { values ("1.0814, 1.0459, 0.9751, 0.8308"); }
        cell_fall (si_slew) { values ("0.5513, 0.5594, 0.5913, 0.6917"); }
        fall_transition (si_slew) { values ("0.2023, 0.2023, 0.2024, 0.2588"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6920, 0.6960, 0.7196, 0.8341"); }
        rise_transition (si_slew) { values ("1.0817, 1.0466, 0.9763, 0.8332"); }
        cell_fall (si_slew) { values ("0.5628, 0.5707, 0.6023, 0.7028"); }
        fall_transition (si_slew) { values ("0.2045, 0.2045, 0.2046, 0.2569"); }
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
        cell_rise (si_slew) { values ("0.6427, 0.6471, 0.6728, 0.7985"); }
        rise_transition (si_slew) { values ("1.0298, 0.9999, 0.9432, 0.8195"); }
        cell_fall (si_slew) { values ("0.5405, 0.5486, 0.5805, 0.6807"); }
        fall_transition (si_slew) { values ("0.1976, 0.1975, 0.1975, 0.2558"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6427, 0.6472, 0.6730, 0.7987"); }
        rise_transition (si_slew) { values ("1.0307, 1.0010, 0.9448, 0.8222"); }
        cell_fall (si_slew) { values ("0.5519, 0.5599, 0.5915, 0.6919"); }
        fall_transition (si_slew) { values ("0.1999, 0.1999, 0.1998, 0.2539"); }
      }
    }
  }
  cell (si_nor3_f2) {
    area : 125.7984;
    dont_touch : true;
    /* supply current 41.70 uA mean over the input states; ripple p-p 10.7 uA at slew 0.03 ns */
    cell_leakage_power : 50045.62;
    leakage_power () {
      when : "!A&!B&!C";
      value : 48827.98;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 50451.37;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 50451.39;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 50451.75;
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
        cell_rise (si_slew) { values ("0.8362, 0.8395, 0.8592, 0.9524"); }
        rise_transition (si_slew) { values ("1.2222, 1.1838, 1.0667, 0.8736"); }
        cell_fall (si_slew) { values ("0.6198, 0.6274, 0.6582, 0.7601"); }
        fall_transition (si_slew) { values ("0.2437, 0.2438, 0.2439, 0.2798"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.8113, 0.8145, 0.8346, 0.9300"); }
        rise_transition (si_slew) { values ("1.2057, 1.1655, 1.0546, 0.8671"); }
        cell_fall (si_slew) { values ("0.5679, 0.5761, 0.6080, 0.7109"); }
        fall_transition (si_slew) { values ("0.2298, 0.2297, 0.2298, 0.2830"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.8103, 0.8136, 0.8339, 0.9295"); }
        rise_transition (si_slew) { values ("1.2005, 1.1614, 1.0517, 0.8668"); }
        cell_fall (si_slew) { values ("0.5847, 0.5926, 0.6241, 0.7265"); }
        fall_transition (si_slew) { values ("0.2319, 0.2320, 0.2321, 0.2789"); }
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
        cell_rise (si_slew) { values ("0.7566, 0.7604, 0.7826, 0.8898"); }
        rise_transition (si_slew) { values ("1.1605, 1.1221, 1.0311, 0.8655"); }
        cell_fall (si_slew) { values ("0.6049, 0.6125, 0.6433, 0.7453"); }
        fall_transition (si_slew) { values ("0.2298, 0.2298, 0.2298, 0.2685"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7251, 0.7290, 0.7518, 0.8632"); }
        rise_transition (si_slew) { values ("1.1236, 1.0855, 1.0026, 0.8468"); }
        cell_fall (si_slew) { values ("0.5507, 0.5589, 0.5909, 0.6935"); }
        fall_transition (si_slew) { values ("0.2171, 0.2172, 0.2170, 0.2742"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7245, 0.7284, 0.7514, 0.8629"); }
        rise_transition (si_slew) { values ("1.1209, 1.0833, 1.0013, 0.8481"); }
        cell_fall (si_slew) { values ("0.5676, 0.5756, 0.6072, 0.7094"); }
        fall_transition (si_slew) { values ("0.2197, 0.2197, 0.2196, 0.2707"); }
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
    /* supply current 11.60 uA mean over the input states; ripple p-p 35.1 uA at slew 0.03 ns */
    cell_leakage_power : 13921.35;
    leakage_power () {
      when : "!IN";
      value : 2459.53;
    }
    leakage_power () {
      when : "IN";
      value : 25383.17;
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
        cell_rise (si_slew) { values ("0.9123, 0.9294, 0.9965, 1.2193"); }
        rise_transition (si_slew) { values ("1.3217, 1.3202, 1.3170, 1.3495"); }
        cell_fall (si_slew) { values ("0.6880, 0.6879, 0.6877, 0.7120"); }
        fall_transition (si_slew) { values ("0.6278, 0.6278, 0.6272, 0.7131"); }
      }
    }
  }
  cell (si_inv_f1c) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 19.74 uA mean over the input states; ripple p-p 2.5 uA at slew 0.03 ns */
    cell_leakage_power : 23686.61;
    leakage_power () {
      when : "!IN";
      value : 23574.53;
    }
    leakage_power () {
      when : "IN";
      value : 23798.69;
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
      /* analog bias: gate of the PMOS current sources M3, the Metal3 VBP line from si_cascode_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBPC) {
      direction : input;
      /* analog bias: gate of the PMOS cascodes, the Metal3 VBPC line (bias track 1) from si_cascode_bias (20 uA reference); no timing */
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
        cell_rise (si_slew) { values ("0.0780, 0.1361, 0.2945, 0.5401"); }
        rise_transition (si_slew) { values ("0.4883, 0.5123, 0.5755, 0.7763"); }
        cell_fall (si_slew) { values ("0.1703, 0.1747, 0.1716, 0.0323"); }
        fall_transition (si_slew) { values ("0.0437, 0.0438, 0.0830, 0.2446"); }
      }
    }
  }
  cell (si_inv_f2c) {
    area : 79.8336;
    dont_touch : true;
    /* supply current 39.48 uA mean over the input states; ripple p-p 3.8 uA at slew 0.03 ns */
    cell_leakage_power : 47372.79;
    leakage_power () {
      when : "!IN";
      value : 47149.53;
    }
    leakage_power () {
      when : "IN";
      value : 47596.04;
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
      /* analog bias: gate of the PMOS current sources M3, the Metal3 VBP line from si_cascode_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBPC) {
      direction : input;
      /* analog bias: gate of the PMOS cascodes, the Metal3 VBPC line (bias track 1) from si_cascode_bias (20 uA reference); no timing */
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
        cell_rise (si_slew) { values ("0.1404, 0.1895, 0.3574, 0.6125"); }
        rise_transition (si_slew) { values ("0.5919, 0.6001, 0.6449, 0.7970"); }
        cell_fall (si_slew) { values ("0.2594, 0.2630, 0.2758, 0.1865"); }
        fall_transition (si_slew) { values ("0.0701, 0.0703, 0.0872, 0.2153"); }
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
        cell_rise (si_slew) { values ("0.0964, 0.1455, 0.3056, 0.5699"); }
        rise_transition (si_slew) { values ("0.5483, 0.5652, 0.6261, 0.8207"); }
        cell_fall (si_slew) { values ("0.2517, 0.2554, 0.2678, 0.1753"); }
        fall_transition (si_slew) { values ("0.0682, 0.0682, 0.0857, 0.2092"); }
      }
    }
  }
  cell (si_nor2_f1c) {
    area : 55.6416;
    dont_touch : true;
    /* supply current 19.77 uA mean over the input states; ripple p-p 2.5 uA at slew 0.03 ns */
    cell_leakage_power : 23723.96;
    leakage_power () {
      when : "!A&!B";
      value : 23574.56;
    }
    leakage_power () {
      when : "!A&B";
      value : 23798.67;
    }
    leakage_power () {
      when : "A&!B";
      value : 23798.65;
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
      /* analog bias: gate of the PMOS current sources M3, the Metal3 VBP line from si_cascode_bias (20 uA reference); no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBPC) {
      direction : input;
      /* analog bias: gate of the PMOS cascodes, the Metal3 VBPC line (bias track 1) from si_cascode_bias (20 uA reference); no timing */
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
        cell_rise (si_slew) { values ("0.1341, 0.1912, 0.3597, 0.6041"); }
        rise_transition (si_slew) { values ("0.5697, 0.5810, 0.6214, 0.7615"); }
        cell_fall (si_slew) { values ("0.1754, 0.1795, 0.1790, 0.0466"); }
        fall_transition (si_slew) { values ("0.0495, 0.0497, 0.0917, 0.2657"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.1131, 0.1730, 0.3458, 0.5901"); }
        rise_transition (si_slew) { values ("0.5509, 0.5654, 0.6078, 0.7539"); }
        cell_fall (si_slew) { values ("0.1509, 0.1556, 0.1480, 0.0052"); }
        fall_transition (si_slew) { values ("0.0441, 0.0441, 0.0962, 0.2897"); }
      }
    }
  }
  cell (si_tdc_slice) {
    area : 551.5776;
    dont_touch : true;
    /* supply current 255.40 uA mean over the input states; ripple p-p 150.5 uA at slew 0.15 ns, its own bias diode's 20 uA included */
    cell_leakage_power : 306483.62;
    leakage_power () {
      when : "!IN&!STOPN";
      value : 308243.70;
    }
    leakage_power () {
      when : "!IN&STOPN";
      value : 347968.46;
    }
    leakage_power () {
      when : "IN&!STOPN";
      value : 305220.96;
    }
    leakage_power () {
      when : "IN&STOPN";
      value : 264501.35;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) {
      enable : "STOPN";
      data_in : "IN";
    }
    pin (IN) {
      direction : input;
      /* current-mode input: logic 1 = 20 uA into the pin (the start edge of the delay line); the data of the sampling latch */
      related_power_pin : VDD;
      related_ground_pin : VSS;
      /* IN rising vs STOPN falling (midpoints), STOPN slew 0.15 ns; bisection: setup = D takes IN within 110 % of its delay, hold = D keeps its value (libchar.slice_setup_hold); IN falling is the line's reset, made with STOPN high: not checked */
      timing () {
        related_pin : "STOPN";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("3.5625"); }
      }
      timing () {
        related_pin : "STOPN";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-3.2500"); }
      }
    }
    pin (STOPN) {
      direction : input;
      /* voltage input (CMOS levels), active low: the sampling latch is transparent while STOPN is high and holds D once it falls */
      capacitance : 0.01866;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
    }
    pin (VBP) {
      direction : inout;
      /* analog: the slice's own 1:1 PMOS bias diode is on this node: draw the bias current (20 uA per slice; a line of N slices: N x 20 uA) out of it; no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      /* current-mode output: sources 20 uA (logic 1) into the next slice's IN */
      function : "IN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : positive_unate;
        cell_rise (si_slew_si_tdc_slice) { values ("1.2820, 1.4463"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.9475, 0.9164"); }
        cell_fall (si_slew_si_tdc_slice) { values ("1.3538, 1.4692"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.4627, 0.4692"); }
      }
    }
    pin (D) {
      direction : output;
      /* voltage output (CMOS levels): the thermometer bit, IN sampled by STOPN */
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "IN";
        timing_sense : positive_unate;
        cell_rise (si_slew_si_tdc_slice) { values ("5.5602, 5.7237"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.9179, 0.9147"); }
        cell_fall (si_slew_si_tdc_slice) { values ("4.0090, 4.1174"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.8737, 0.8729"); }
      }
      timing () {
        related_pin : "STOPN";
        timing_type : rising_edge;
        cell_rise (si_slew_si_tdc_slice) { values ("3.5513, 3.5334"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.9380, 0.9367"); }
        cell_fall (si_slew_si_tdc_slice) { values ("2.4764, 2.4463"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.7413, 0.7398"); }
      }
    }
  }
  cell (si_dco_stage) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 20.68 uA mean over the input states; ripple p-p 4.8 uA at slew 0.03 ns */
    cell_leakage_power : 24819.18;
    leakage_power () {
      when : "!IN";
      value : 24414.02;
    }
    leakage_power () {
      when : "IN";
      value : 25224.34;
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
        cell_rise (si_slew) { values ("0.4786, 0.4842, 0.5170, 0.6510"); }
        rise_transition (si_slew) { values ("0.7958, 0.7845, 0.7731, 0.7393"); }
        cell_fall (si_slew) { values ("0.3870, 0.3968, 0.4328, 0.5136"); }
        fall_transition (si_slew) { values ("0.1327, 0.1327, 0.1327, 0.2436"); }
      }
    }
  }
  cell (si_bbpd) {
    area : 275.7888;
    dont_touch : true;
    /* supply current 135.92 uA mean over the input states; ripple p-p 110.8 uA at slew 0.15 ns, its own bias diode's 20 uA included */
    cell_leakage_power : 163106.42;
    leakage_power () {
      when : "!A&!B";
      value : 180845.54;
    }
    leakage_power () {
      when : "!A&B";
      value : 156798.04;
    }
    leakage_power () {
      when : "A&!B";
      value : 156599.40;
    }
    leakage_power () {
      when : "A&B";
      value : 158182.68;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) {
      preset : "A & !B";
      clear : "!A & B";
    }
    pin (A) {
      direction : input;
      /* voltage input (CMOS levels): a clock; the first to rise decides UP / DN */
      capacitance : 0.00231;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* voltage input (CMOS levels): a clock; the first to rise decides UP / DN */
      capacitance : 0.00232;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBP) {
      direction : inout;
      /* analog: the slice's own 1:1 PMOS bias diode is on this node: draw the bias current (20 uA) out of it; no timing */
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (UP) {
      direction : output;
      /* voltage output (CMOS levels): A rose first (valid while both clocks are high; 0 while both are low) */
      function : "A & (!B | IQ)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (si_slew_si_bbpd) { values ("1.4750, 1.4483"); }
        rise_transition (si_slew_si_bbpd) { values ("0.9458, 0.9423"); }
        cell_fall (si_slew_si_bbpd) { values ("2.3677, 2.3756"); }
        fall_transition (si_slew_si_bbpd) { values ("0.9142, 0.9134"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew_si_bbpd) { values ("3.2087, 3.2121"); }
        rise_transition (si_slew_si_bbpd) { values ("0.9308, 0.9304"); }
      }
    }
    pin (DN) {
      direction : output;
      /* voltage output (CMOS levels): B rose first (valid while both clocks are high; 0 while both are low) */
      function : "B & (!A | IQN)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (si_slew_si_bbpd) { values ("1.5059, 1.4816"); }
        rise_transition (si_slew_si_bbpd) { values ("0.8206, 0.8179"); }
        cell_fall (si_slew_si_bbpd) { values ("2.2722, 2.2772"); }
        fall_transition (si_slew_si_bbpd) { values ("0.8301, 0.8296"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew_si_bbpd) { values ("3.1283, 3.1348"); }
        rise_transition (si_slew_si_bbpd) { values ("0.8008, 0.8003"); }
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
    area : 67.7376;
    dont_touch : true;
    /* supply current 40.00 uA with 20 uA drawn out of VBP and of VBPC (VBP = 0.676 V, VBPC = 0.358 V) */
    cell_leakage_power : 48000.02;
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
