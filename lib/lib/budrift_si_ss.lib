library (budrift_si_ss) {
  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_ss 1.08 V 125 C, bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. Written by char/si/liberty.py from char/si/libchar.py";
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
    /* supply current 20.36 uA mean over the input states; ripple p-p 4.7 uA at slew 0.03 ns */
    cell_leakage_power : 21991.46;
    leakage_power () {
      when : "!IN";
      value : 21644.68;
    }
    leakage_power () {
      when : "IN";
      value : 22338.24;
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
        cell_rise (si_slew) { values ("0.4639, 0.4708, 0.5082, 0.6517"); }
        rise_transition (si_slew) { values ("0.8006, 0.7888, 0.7820, 0.7777"); }
        cell_fall (si_slew) { values ("0.3700, 0.3790, 0.4135, 0.4836"); }
        fall_transition (si_slew) { values ("0.1368, 0.1368, 0.1365, 0.2650"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    dont_touch : true;
    /* supply current 40.73 uA mean over the input states; ripple p-p 10.3 uA at slew 0.03 ns */
    cell_leakage_power : 43983.70;
    leakage_power () {
      when : "!IN";
      value : 43289.27;
    }
    leakage_power () {
      when : "IN";
      value : 44678.12;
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
        cell_rise (si_slew) { values ("0.5803, 0.5857, 0.6162, 0.7562"); }
        rise_transition (si_slew) { values ("0.9743, 0.9504, 0.9169, 0.8550"); }
        cell_fall (si_slew) { values ("0.5292, 0.5364, 0.5661, 0.6578"); }
        fall_transition (si_slew) { values ("0.1910, 0.1911, 0.1912, 0.2583"); }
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
        cell_rise (si_slew) { values ("0.5346, 0.5408, 0.5749, 0.7276"); }
        rise_transition (si_slew) { values ("0.9358, 0.9176, 0.8960, 0.8514"); }
        cell_fall (si_slew) { values ("0.5196, 0.5269, 0.5567, 0.6480"); }
        fall_transition (si_slew) { values ("0.1893, 0.1893, 0.1893, 0.2579"); }
      }
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 61.10 uA mean over the input states; ripple p-p 15.9 uA at slew 0.03 ns */
    cell_leakage_power : 65988.28;
    leakage_power () {
      when : "!IN";
      value : 64931.29;
    }
    leakage_power () {
      when : "IN";
      value : 67045.27;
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
        cell_rise (si_slew) { values ("0.6914, 0.6961, 0.7232, 0.8515"); }
        rise_transition (si_slew) { values ("1.1539, 1.1222, 1.0615, 0.9510"); }
        cell_fall (si_slew) { values ("0.6988, 0.7048, 0.7311, 0.8222"); }
        fall_transition (si_slew) { values ("0.2512, 0.2511, 0.2512, 0.2707"); }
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
        cell_rise (si_slew) { values ("0.6404, 0.6456, 0.6753, 0.8180"); }
        rise_transition (si_slew) { values ("1.1218, 1.0949, 1.0489, 0.9548"); }
        cell_fall (si_slew) { values ("0.6874, 0.6934, 0.7197, 0.8112"); }
        fall_transition (si_slew) { values ("0.2485, 0.2485, 0.2485, 0.2688"); }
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
        cell_rise (si_slew) { values ("0.6563, 0.6613, 0.6901, 0.8277"); }
        rise_transition (si_slew) { values ("1.1255, 1.0972, 1.0462, 0.9469"); }
        cell_fall (si_slew) { values ("0.6898, 0.6958, 0.7222, 0.8136"); }
        fall_transition (si_slew) { values ("0.2508, 0.2508, 0.2508, 0.2709"); }
      }
    }
  }
  cell (si_nor2_f1) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 20.47 uA mean over the input states; ripple p-p 4.4 uA at slew 0.03 ns */
    cell_leakage_power : 22106.92;
    leakage_power () {
      when : "!A&!B";
      value : 21644.68;
    }
    leakage_power () {
      when : "!A&B";
      value : 22338.02;
    }
    leakage_power () {
      when : "A&!B";
      value : 22338.06;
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
        cell_rise (si_slew) { values ("0.5839, 0.5887, 0.6158, 0.7401"); }
        rise_transition (si_slew) { values ("0.9265, 0.8978, 0.8569, 0.8010"); }
        cell_fall (si_slew) { values ("0.3878, 0.3968, 0.4309, 0.5087"); }
        fall_transition (si_slew) { values ("0.1612, 0.1613, 0.1612, 0.2920"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5809, 0.5856, 0.6127, 0.7372"); }
        rise_transition (si_slew) { values ("0.9272, 0.8988, 0.8578, 0.8007"); }
        cell_fall (si_slew) { values ("0.3720, 0.3813, 0.4162, 0.4919"); }
        fall_transition (si_slew) { values ("0.1587, 0.1587, 0.1584, 0.2979"); }
      }
    }
  }
  cell (si_nor3_f1) {
    area : 77.4144;
    dont_touch : true;
    /* supply current 20.50 uA mean over the input states; ripple p-p 4.4 uA at slew 0.03 ns */
    cell_leakage_power : 22142.45;
    leakage_power () {
      when : "!A&!B&!C";
      value : 21644.68;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 22308.34;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 22308.34;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 22308.45;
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
        cell_rise (si_slew) { values ("0.5636, 0.5671, 0.5889, 0.6888"); }
        rise_transition (si_slew) { values ("0.9168, 0.8848, 0.8359, 0.7877"); }
        cell_fall (si_slew) { values ("0.3528, 0.3630, 0.4004, 0.4918"); }
        fall_transition (si_slew) { values ("0.1919, 0.1918, 0.1929, 0.3713"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5546, 0.5580, 0.5799, 0.6802"); }
        rise_transition (si_slew) { values ("0.9128, 0.8818, 0.8339, 0.7855"); }
        cell_fall (si_slew) { values ("0.3280, 0.3385, 0.3779, 0.4671"); }
        fall_transition (si_slew) { values ("0.1871, 0.1871, 0.1900, 0.3844"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5530, 0.5563, 0.5782, 0.6786"); }
        rise_transition (si_slew) { values ("0.9123, 0.8812, 0.8337, 0.7852"); }
        cell_fall (si_slew) { values ("0.3229, 0.3336, 0.3734, 0.4620"); }
        fall_transition (si_slew) { values ("0.1862, 0.1861, 0.1896, 0.3872"); }
      }
    }
  }
  cell (si_nor2_f2) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 40.94 uA mean over the input states; ripple p-p 10.2 uA at slew 0.03 ns */
    cell_leakage_power : 44215.42;
    leakage_power () {
      when : "!A&!B";
      value : 43289.23;
    }
    leakage_power () {
      when : "!A&B";
      value : 44678.48;
    }
    leakage_power () {
      when : "A&!B";
      value : 44678.55;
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
        cell_rise (si_slew) { values ("0.6933, 0.6978, 0.7232, 0.8436"); }
        rise_transition (si_slew) { values ("1.1020, 1.0662, 0.9982, 0.8885"); }
        cell_fall (si_slew) { values ("0.5372, 0.5445, 0.5744, 0.6684"); }
        fall_transition (si_slew) { values ("0.2136, 0.2135, 0.2137, 0.2825"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6937, 0.6982, 0.7238, 0.8441"); }
        rise_transition (si_slew) { values ("1.1032, 1.0677, 1.0002, 0.8915"); }
        cell_fall (si_slew) { values ("0.5483, 0.5555, 0.5852, 0.6795"); }
        fall_transition (si_slew) { values ("0.2159, 0.2159, 0.2161, 0.2805"); }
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
        cell_rise (si_slew) { values ("0.6451, 0.6500, 0.6776, 0.8090"); }
        rise_transition (si_slew) { values ("1.0501, 1.0192, 0.9641, 0.8724"); }
        cell_fall (si_slew) { values ("0.5260, 0.5333, 0.5633, 0.6570"); }
        fall_transition (si_slew) { values ("0.2088, 0.2088, 0.2088, 0.2799"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6456, 0.6505, 0.6783, 0.8096"); }
        rise_transition (si_slew) { values ("1.0518, 1.0211, 0.9663, 0.8755"); }
        cell_fall (si_slew) { values ("0.5372, 0.5444, 0.5741, 0.6682"); }
        fall_transition (si_slew) { values ("0.2113, 0.2113, 0.2113, 0.2780"); }
      }
    }
  }
  cell (si_nor3_f2) {
    area : 125.7984;
    dont_touch : true;
    /* supply current 41.05 uA mean over the input states; ripple p-p 10.2 uA at slew 0.03 ns */
    cell_leakage_power : 44331.72;
    leakage_power () {
      when : "!A&!B&!C";
      value : 43289.20;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 44679.12;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 44679.07;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 44679.49;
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
        cell_rise (si_slew) { values ("0.8441, 0.8477, 0.8691, 0.9676"); }
        rise_transition (si_slew) { values ("1.2507, 1.2158, 1.1030, 0.9453"); }
        cell_fall (si_slew) { values ("0.6082, 0.6151, 0.6438, 0.7405"); }
        fall_transition (si_slew) { values ("0.2593, 0.2594, 0.2595, 0.3047"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.8173, 0.8210, 0.8428, 0.9435"); }
        rise_transition (si_slew) { values ("1.2311, 1.1946, 1.0866, 0.9347"); }
        cell_fall (si_slew) { values ("0.5552, 0.5625, 0.5924, 0.6894"); }
        fall_transition (si_slew) { values ("0.2436, 0.2437, 0.2439, 0.3089"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.8171, 0.8208, 0.8427, 0.9436"); }
        rise_transition (si_slew) { values ("1.2272, 1.1917, 1.0850, 0.9353"); }
        cell_fall (si_slew) { values ("0.5717, 0.5789, 0.6084, 0.7051"); }
        fall_transition (si_slew) { values ("0.2462, 0.2462, 0.2464, 0.3048"); }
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
        cell_rise (si_slew) { values ("0.7651, 0.7693, 0.7931, 0.9050"); }
        rise_transition (si_slew) { values ("1.1884, 1.1535, 1.0624, 0.9300"); }
        cell_fall (si_slew) { values ("0.5928, 0.5997, 0.6286, 0.7251"); }
        fall_transition (si_slew) { values ("0.2444, 0.2444, 0.2444, 0.2933"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7315, 0.7357, 0.7603, 0.8764"); }
        rise_transition (si_slew) { values ("1.1483, 1.1116, 1.0297, 0.9069"); }
        cell_fall (si_slew) { values ("0.5372, 0.5446, 0.5748, 0.6711"); }
        fall_transition (si_slew) { values ("0.2302, 0.2302, 0.2301, 0.3001"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7316, 0.7359, 0.7607, 0.8767"); }
        rise_transition (si_slew) { values ("1.1465, 1.1109, 1.0295, 0.9089"); }
        cell_fall (si_slew) { values ("0.5539, 0.5611, 0.5908, 0.6871"); }
        fall_transition (si_slew) { values ("0.2331, 0.2331, 0.2331, 0.2962"); }
      }
    }
  }
  cell (si_latch_rs) {
    area : 74.9952;
    dont_touch : true;
    /* supply current 48.21 uA mean over the input states; ripple p-p 5.0 uA at slew 0.03 ns */
    cell_leakage_power : 52062.41;
    leakage_power () {
      when : "!S&!R";
      value : 51382.50;
    }
    leakage_power () {
      when : "!S&R";
      value : 52012.21;
    }
    leakage_power () {
      when : "S&!R";
      value : 52792.52;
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
        fall_constraint (si_sh) { values ("0.0869, 0.0869, 0.1074, 0.3193"); }
      }
      /* S release vs R release (both asserted before); bisection, 10 % push-out */
      timing () {
        related_pin : "R";
        timing_type : non_seq_hold_falling;
        fall_constraint (si_sh) { values ("0.0869, 0.0801, 0.0801, 0.0596"); }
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
        cell_rise (si_slew) { values ("1.7289, 1.7278, 1.7350, 1.7989"); }
        rise_transition (si_slew) { values ("1.6709, 1.6708, 1.6502, 1.4462"); }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (si_slew) { values ("2.0748, 2.0751, 2.0799, 2.0994"); }
        fall_transition (si_slew) { values ("0.6553, 0.6562, 0.6611, 0.6856"); }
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
        cell_fall (si_slew) { values ("2.1566, 2.1565, 2.1598, 2.1745"); }
        fall_transition (si_slew) { values ("0.6609, 0.6620, 0.6663, 0.6894"); }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (si_slew) { values ("1.7077, 1.7079, 1.7207, 1.7914"); }
        rise_transition (si_slew) { values ("1.5942, 1.5923, 1.5649, 1.3819"); }
      }
    }
  }
  cell (si_vi) {
    area : 36.2880;
    dont_touch : true;
    /* supply current 20.45 uA mean over the input states; ripple p-p 36.6 uA at slew 0.03 ns */
    cell_leakage_power : 22083.64;
    leakage_power () {
      when : "!IN";
      value : 21598.59;
    }
    leakage_power () {
      when : "IN";
      value : 22568.70;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* voltage input (CMOS levels) */
      capacitance : 0.00218;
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
        cell_rise (si_slew) { values ("0.0258, 0.0223, 0.0279, 0.0756"); }
        rise_transition (si_slew) { values ("0.5732, 0.6053, 0.6182, 0.6693"); }
        cell_fall (si_slew) { values ("0.0066, 0.0195, 0.0369, 0.0685"); }
        fall_transition (si_slew) { values ("0.0051, 0.0256, 0.0733, 0.1916"); }
      }
    }
  }
  cell (si_iv) {
    area : 48.3840;
    dont_touch : true;
    /* supply current 11.23 uA mean over the input states; ripple p-p 34.5 uA at slew 0.03 ns */
    cell_leakage_power : 12130.17;
    leakage_power () {
      when : "!IN";
      value : 1788.86;
    }
    leakage_power () {
      when : "IN";
      value : 22471.49;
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
        cell_rise (si_slew) { values ("0.8119, 0.8286, 0.8960, 1.1224"); }
        rise_transition (si_slew) { values ("1.1613, 1.1604, 1.1603, 1.2234"); }
        cell_fall (si_slew) { values ("0.6724, 0.6723, 0.6721, 0.6989"); }
        fall_transition (si_slew) { values ("0.5794, 0.5794, 0.5789, 0.6718"); }
      }
    }
  }
  cell (si_inv_f1c) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 19.72 uA mean over the input states; ripple p-p 2.8 uA at slew 0.03 ns */
    cell_leakage_power : 21298.05;
    leakage_power () {
      when : "!IN";
      value : 21200.08;
    }
    leakage_power () {
      when : "IN";
      value : 21396.02;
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
        cell_rise (si_slew) { values ("0.0883, 0.1446, 0.3048, 0.5449"); }
        rise_transition (si_slew) { values ("0.5047, 0.5262, 0.5883, 0.7896"); }
        cell_fall (si_slew) { values ("0.1700, 0.1737, 0.1687, 0.0238"); }
        fall_transition (si_slew) { values ("0.0476, 0.0476, 0.0905, 0.2627"); }
      }
    }
  }
  cell (si_inv_f2c) {
    area : 79.8336;
    dont_touch : true;
    /* supply current 39.44 uA mean over the input states; ripple p-p 4.4 uA at slew 0.03 ns */
    cell_leakage_power : 42595.88;
    leakage_power () {
      when : "!IN";
      value : 42400.41;
    }
    leakage_power () {
      when : "IN";
      value : 42791.34;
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
        cell_rise (si_slew) { values ("0.1630, 0.2100, 0.3682, 0.6177"); }
        rise_transition (si_slew) { values ("0.6158, 0.6212, 0.6643, 0.8152"); }
        cell_fall (si_slew) { values ("0.2575, 0.2604, 0.2715, 0.1758"); }
        fall_transition (si_slew) { values ("0.0760, 0.0760, 0.0956, 0.2343"); }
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
        cell_rise (si_slew) { values ("0.1090, 0.1564, 0.3166, 0.5754"); }
        rise_transition (si_slew) { values ("0.5712, 0.5853, 0.6448, 0.8355"); }
        cell_fall (si_slew) { values ("0.2491, 0.2521, 0.2627, 0.1635"); }
        fall_transition (si_slew) { values ("0.0735, 0.0735, 0.0939, 0.2278"); }
      }
    }
  }
  cell (si_nor2_f1c) {
    area : 55.6416;
    dont_touch : true;
    /* supply current 19.75 uA mean over the input states; ripple p-p 2.7 uA at slew 0.03 ns */
    cell_leakage_power : 21330.68;
    leakage_power () {
      when : "!A&!B";
      value : 21200.09;
    }
    leakage_power () {
      when : "!A&B";
      value : 21395.97;
    }
    leakage_power () {
      when : "A&!B";
      value : 21395.97;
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
        cell_rise (si_slew) { values ("0.1593, 0.2137, 0.3691, 0.6079"); }
        rise_transition (si_slew) { values ("0.5877, 0.5963, 0.6348, 0.7741"); }
        cell_fall (si_slew) { values ("0.1756, 0.1791, 0.1768, 0.0392"); }
        fall_transition (si_slew) { values ("0.0541, 0.0542, 0.1001, 0.2849"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.1329, 0.1903, 0.3533, 0.5929"); }
        rise_transition (si_slew) { values ("0.5666, 0.5786, 0.6195, 0.7647"); }
        cell_fall (si_slew) { values ("0.1510, 0.1550, 0.1455, -0.0025"); }
        fall_transition (si_slew) { values ("0.0481, 0.0479, 0.1044, 0.3088"); }
      }
    }
  }
  cell (si_tdc_slice) {
    area : 551.5776;
    dont_touch : true;
    /* supply current 251.82 uA mean over the input states; ripple p-p 156.6 uA at slew 0.15 ns, its own bias diode's 20 uA included */
    cell_leakage_power : 271962.05;
    leakage_power () {
      when : "!IN&!STOPN";
      value : 273471.72;
    }
    leakage_power () {
      when : "!IN&STOPN";
      value : 308613.85;
    }
    leakage_power () {
      when : "IN&!STOPN";
      value : 270361.66;
    }
    leakage_power () {
      when : "IN&STOPN";
      value : 235400.96;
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
        rise_constraint (scalar) { values ("3.7500"); }
      }
      timing () {
        related_pin : "STOPN";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-3.5000"); }
      }
    }
    pin (STOPN) {
      direction : input;
      /* voltage input (CMOS levels), active low: the sampling latch is transparent while STOPN is high and holds D once it falls */
      capacitance : 0.01848;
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
        cell_rise (si_slew_si_tdc_slice) { values ("1.2889, 1.4445"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.9635, 0.9310"); }
        cell_fall (si_slew_si_tdc_slice) { values ("1.3750, 1.4935"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.5194, 0.5273"); }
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
        cell_rise (si_slew_si_tdc_slice) { values ("5.7153, 5.8698"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.8677, 0.8582"); }
        cell_fall (si_slew_si_tdc_slice) { values ("4.4868, 4.5989"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.9823, 0.9816"); }
      }
      timing () {
        related_pin : "STOPN";
        timing_type : rising_edge;
        cell_rise (si_slew_si_tdc_slice) { values ("3.7158, 3.7860"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.8832, 0.8815"); }
        cell_fall (si_slew_si_tdc_slice) { values ("2.8424, 2.8965"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.7994, 0.7973"); }
      }
    }
  }
  cell (si_dco_stage) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 20.36 uA mean over the input states; ripple p-p 4.7 uA at slew 0.03 ns */
    cell_leakage_power : 21991.46;
    leakage_power () {
      when : "!IN";
      value : 21644.68;
    }
    leakage_power () {
      when : "IN";
      value : 22338.24;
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
        cell_rise (si_slew) { values ("0.4809, 0.4873, 0.5228, 0.6638"); }
        rise_transition (si_slew) { values ("0.8164, 0.8024, 0.7914, 0.7798"); }
        cell_fall (si_slew) { values ("0.3786, 0.3876, 0.4216, 0.4935"); }
        fall_transition (si_slew) { values ("0.1403, 0.1404, 0.1402, 0.2655"); }
      }
    }
  }
  cell (si_bbpd) {
    area : 275.7888;
    dont_touch : true;
    /* supply current 134.07 uA mean over the input states; ripple p-p 99.1 uA at slew 0.15 ns, its own bias diode's 20 uA included */
    cell_leakage_power : 144792.88;
    leakage_power () {
      when : "!A&!B";
      value : 160793.02;
    }
    leakage_power () {
      when : "!A&B";
      value : 139055.96;
    }
    leakage_power () {
      when : "A&!B";
      value : 138857.12;
    }
    leakage_power () {
      when : "A&B";
      value : 140465.41;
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
      capacitance : 0.00222;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* voltage input (CMOS levels): a clock; the first to rise decides UP / DN */
      capacitance : 0.00223;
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
        cell_rise (si_slew_si_bbpd) { values ("1.3828, 1.4327"); }
        rise_transition (si_slew_si_bbpd) { values ("0.8854, 0.8849"); }
        cell_fall (si_slew_si_bbpd) { values ("2.7785, 2.7075"); }
        fall_transition (si_slew_si_bbpd) { values ("1.1863, 1.1839"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew_si_bbpd) { values ("3.4265, 3.3479"); }
        rise_transition (si_slew_si_bbpd) { values ("0.8976, 0.8972"); }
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
        cell_rise (si_slew_si_bbpd) { values ("1.5010, 1.5491"); }
        rise_transition (si_slew_si_bbpd) { values ("0.7654, 0.7634"); }
        cell_fall (si_slew_si_bbpd) { values ("2.6419, 2.5663"); }
        fall_transition (si_slew_si_bbpd) { values ("1.0677, 1.0656"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew_si_bbpd) { values ("3.3277, 3.2542"); }
        rise_transition (si_slew_si_bbpd) { values ("0.7668, 0.7663"); }
      }
    }
  }
  cell (si_bias) {
    area : 31.4496;
    dont_touch : true;
    /* supply current 20.00 uA with the 20 uA reference drawn out of VBP (VBP = 0.555 V) */
    cell_leakage_power : 21600.00;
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
    /* supply current 40.00 uA with 20 uA drawn out of VBP and of VBPC (VBP = 0.552 V, VBPC = 0.171 V) */
    cell_leakage_power : 43200.00;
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
    cell_leakage_power : 20693.31;
    leakage_power () {
      when : "!B0&!B1";
      value : 17542.18;
    }
    leakage_power () {
      when : "B0&!B1";
      value : 19653.62;
    }
    leakage_power () {
      when : "!B0&B1";
      value : 21748.70;
    }
    leakage_power () {
      when : "B0&B1";
      value : 23828.75;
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
      capacitance : 0.00216;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.00407;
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
    cell_leakage_power : 10346.66;
    leakage_power () {
      when : "!B2&!B3";
      value : 4012.01;
    }
    leakage_power () {
      when : "B2&!B3";
      value : 8316.49;
    }
    leakage_power () {
      when : "!B2&B3";
      value : 12492.66;
    }
    leakage_power () {
      when : "B2&B3";
      value : 16565.46;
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
      capacitance : 0.00795;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.01563;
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
