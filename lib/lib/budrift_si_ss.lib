library (budrift_si_ss) {
  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_ss 1.08 V 125 C, bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. Written by char/si/liberty.py from char/si_logic/libchar.py";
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
  cell (si_inv_f1) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 20.53 uA mean over the input states; ripple p-p 4.6 uA at slew 0.03 ns */
    cell_leakage_power : 22174.69;
    leakage_power () {
      when : "!IN";
      value : 21599.98;
    }
    leakage_power () {
      when : "IN";
      value : 22749.41;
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
        cell_rise (si_slew) { values ("0.4460, 0.4528, 0.4886, 0.6230"); }
        rise_transition (si_slew) { values ("0.7731, 0.7637, 0.7659, 0.8267"); }
        cell_fall (si_slew) { values ("0.3700, 0.3790, 0.4118, 0.4820"); }
        fall_transition (si_slew) { values ("0.1384, 0.1387, 0.1393, 0.2757"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    dont_touch : true;
    /* supply current 41.48 uA mean over the input states; ripple p-p 9.6 uA at slew 0.03 ns */
    cell_leakage_power : 44797.16;
    leakage_power () {
      when : "!IN";
      value : 42936.78;
    }
    leakage_power () {
      when : "IN";
      value : 46657.54;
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
        cell_rise (si_slew) { values ("0.5191, 0.5241, 0.5523, 0.6802"); }
        rise_transition (si_slew) { values ("0.8526, 0.8313, 0.8126, 0.8556"); }
        cell_fall (si_slew) { values ("0.5292, 0.5364, 0.5644, 0.6561"); }
        fall_transition (si_slew) { values ("0.1936, 0.1939, 0.1950, 0.2671"); }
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
        cell_rise (si_slew) { values ("0.4758, 0.4819, 0.5149, 0.6549"); }
        rise_transition (si_slew) { values ("0.8199, 0.8047, 0.7982, 0.8587"); }
        cell_fall (si_slew) { values ("0.5196, 0.5269, 0.5549, 0.6463"); }
        fall_transition (si_slew) { values ("0.1914, 0.1918, 0.1927, 0.2662"); }
      }
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 62.75 uA mean over the input states; ripple p-p 13.5 uA at slew 0.03 ns */
    cell_leakage_power : 67770.38;
    leakage_power () {
      when : "!IN";
      value : 64134.42;
    }
    leakage_power () {
      when : "IN";
      value : 71406.34;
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
        cell_rise (si_slew) { values ("0.5739, 0.5781, 0.6019, 0.7212"); }
        rise_transition (si_slew) { values ("0.8992, 0.8715, 0.8434, 0.8860"); }
        cell_fall (si_slew) { values ("0.6988, 0.7048, 0.7294, 0.8203"); }
        fall_transition (si_slew) { values ("0.2542, 0.2547, 0.2562, 0.2812"); }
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
        cell_rise (si_slew) { values ("0.5282, 0.5331, 0.5608, 0.6930"); }
        rise_transition (si_slew) { values ("0.8770, 0.8548, 0.8385, 0.8983"); }
        cell_fall (si_slew) { values ("0.6874, 0.6934, 0.7180, 0.8094"); }
        fall_transition (si_slew) { values ("0.2511, 0.2515, 0.2529, 0.2789"); }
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
        cell_rise (si_slew) { values ("0.5424, 0.5470, 0.5732, 0.7008"); }
        rise_transition (si_slew) { values ("0.8825, 0.8586, 0.8381, 0.8912"); }
        cell_fall (si_slew) { values ("0.6898, 0.6958, 0.7205, 0.8117"); }
        fall_transition (si_slew) { values ("0.2535, 0.2540, 0.2554, 0.2811"); }
      }
    }
  }
  cell (si_nor2_f1) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 20.73 uA mean over the input states; ripple p-p 4.3 uA at slew 0.03 ns */
    cell_leakage_power : 22390.42;
    leakage_power () {
      when : "!A&!B";
      value : 21574.23;
    }
    leakage_power () {
      when : "!A&B";
      value : 22796.90;
    }
    leakage_power () {
      when : "A&!B";
      value : 22800.14;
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
        cell_rise (si_slew) { values ("0.5544, 0.5588, 0.5828, 0.6964"); }
        rise_transition (si_slew) { values ("0.8829, 0.8577, 0.8286, 0.8358"); }
        cell_fall (si_slew) { values ("0.3878, 0.3968, 0.4291, 0.5071"); }
        fall_transition (si_slew) { values ("0.1641, 0.1645, 0.1656, 0.3046"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5517, 0.5559, 0.5818, 0.6956"); }
        rise_transition (si_slew) { values ("0.8832, 0.8581, 0.8285, 0.8334"); }
        cell_fall (si_slew) { values ("0.3714, 0.3806, 0.4136, 0.4902"); }
        fall_transition (si_slew) { values ("0.1609, 0.1612, 0.1618, 0.3041"); }
      }
    }
  }
  cell (si_nor3_f1) {
    area : 77.4144;
    dont_touch : true;
    /* supply current 20.80 uA mean over the input states; ripple p-p 4.3 uA at slew 0.03 ns */
    cell_leakage_power : 22466.36;
    leakage_power () {
      when : "!A&!B&!C";
      value : 21569.93;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 22768.63;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 22763.90;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 22762.96;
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
        cell_rise (si_slew) { values ("0.5049, 0.5077, 0.5267, 0.6098"); }
        rise_transition (si_slew) { values ("0.8480, 0.8212, 0.7873, 0.7974"); }
        cell_fall (si_slew) { values ("0.3193, 0.3300, 0.3683, 0.4565"); }
        fall_transition (si_slew) { values ("0.1888, 0.1892, 0.1939, 0.4018"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5066, 0.5095, 0.5302, 0.6131"); }
        rise_transition (si_slew) { values ("0.8483, 0.8212, 0.7873, 0.7981"); }
        cell_fall (si_slew) { values ("0.3252, 0.3359, 0.3734, 0.4631"); }
        fall_transition (si_slew) { values ("0.1895, 0.1899, 0.1938, 0.3948"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5136, 0.5165, 0.5371, 0.6198"); }
        rise_transition (si_slew) { values ("0.8500, 0.8226, 0.7882, 0.8006"); }
        cell_fall (si_slew) { values ("0.3503, 0.3604, 0.3980, 0.4881"); }
        fall_transition (si_slew) { values ("0.1941, 0.1945, 0.1967, 0.3806"); }
      }
    }
  }
  cell (si_nor2_f2) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 42.07 uA mean over the input states; ripple p-p 9.3 uA at slew 0.03 ns */
    cell_leakage_power : 45439.15;
    leakage_power () {
      when : "!A&!B";
      value : 42766.68;
    }
    leakage_power () {
      when : "!A&B";
      value : 46760.70;
    }
    leakage_power () {
      when : "A&!B";
      value : 46790.06;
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
        cell_rise (si_slew) { values ("0.6081, 0.6119, 0.6335, 0.7436"); }
        rise_transition (si_slew) { values ("0.9432, 0.9091, 0.8597, 0.8541"); }
        cell_fall (si_slew) { values ("0.5372, 0.5445, 0.5727, 0.6667"); }
        fall_transition (si_slew) { values ("0.2170, 0.2175, 0.2188, 0.2918"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6101, 0.6138, 0.6373, 0.7476"); }
        rise_transition (si_slew) { values ("0.9446, 0.9105, 0.8616, 0.8584"); }
        cell_fall (si_slew) { values ("0.5432, 0.5503, 0.5777, 0.6704"); }
        fall_transition (si_slew) { values ("0.2147, 0.2148, 0.2149, 0.2753"); }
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
        cell_rise (si_slew) { values ("0.5662, 0.5706, 0.5948, 0.7148"); }
        rise_transition (si_slew) { values ("0.9008, 0.8725, 0.8363, 0.8512"); }
        cell_fall (si_slew) { values ("0.5260, 0.5333, 0.5616, 0.6553"); }
        fall_transition (si_slew) { values ("0.2118, 0.2122, 0.2133, 0.2890"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5681, 0.5725, 0.5988, 0.7188"); }
        rise_transition (si_slew) { values ("0.9026, 0.8743, 0.8386, 0.8555"); }
        cell_fall (si_slew) { values ("0.5321, 0.5392, 0.5668, 0.6591"); }
        fall_transition (si_slew) { values ("0.2098, 0.2098, 0.2098, 0.2740"); }
      }
    }
  }
  cell (si_nor3_f2) {
    area : 125.7984;
    dont_touch : true;
    /* supply current 42.41 uA mean over the input states; ripple p-p 9.0 uA at slew 0.03 ns */
    cell_leakage_power : 45805.51;
    leakage_power () {
      when : "!A&!B&!C";
      value : 42671.75;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 46829.77;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 46825.08;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 46895.46;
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
        cell_rise (si_slew) { values ("0.6819, 0.6849, 0.7025, 0.7984"); }
        rise_transition (si_slew) { values ("1.0195, 0.9768, 0.9019, 0.8615"); }
        cell_fall (si_slew) { values ("0.5663, 0.5735, 0.6013, 0.6980"); }
        fall_transition (si_slew) { values ("0.2467, 0.2471, 0.2485, 0.3112"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6840, 0.6870, 0.7067, 0.8028"); }
        rise_transition (si_slew) { values ("1.0214, 0.9789, 0.9045, 0.8653"); }
        cell_fall (si_slew) { values ("0.5635, 0.5705, 0.5976, 0.6918"); }
        fall_transition (si_slew) { values ("0.2396, 0.2395, 0.2398, 0.2930"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7049, 0.7078, 0.7263, 0.8201"); }
        rise_transition (si_slew) { values ("1.0402, 0.9961, 0.9150, 0.8686"); }
        cell_fall (si_slew) { values ("0.5923, 0.5991, 0.6275, 0.7209"); }
        fall_transition (si_slew) { values ("0.2530, 0.2531, 0.2533, 0.2958"); }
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
        cell_rise (si_slew) { values ("0.6464, 0.6497, 0.6691, 0.7723"); }
        rise_transition (si_slew) { values ("0.9785, 0.9400, 0.8766, 0.8545"); }
        cell_fall (si_slew) { values ("0.5556, 0.5628, 0.5908, 0.6873"); }
        fall_transition (si_slew) { values ("0.2392, 0.2397, 0.2409, 0.3071"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6436, 0.6470, 0.6686, 0.7727"); }
        rise_transition (si_slew) { values ("0.9743, 0.9371, 0.8755, 0.8560"); }
        cell_fall (si_slew) { values ("0.5507, 0.5578, 0.5851, 0.6792"); }
        fall_transition (si_slew) { values ("0.2336, 0.2336, 0.2336, 0.2915"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6747, 0.6778, 0.6979, 0.7982"); }
        rise_transition (si_slew) { values ("1.0082, 0.9664, 0.8953, 0.8647"); }
        cell_fall (si_slew) { values ("0.5839, 0.5907, 0.6192, 0.7124"); }
        fall_transition (si_slew) { values ("0.2445, 0.2446, 0.2450, 0.2916"); }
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
    /* supply current 11.22 uA mean over the input states; ripple p-p 34.5 uA at slew 0.03 ns */
    cell_leakage_power : 12118.29;
    leakage_power () {
      when : "!IN";
      value : 1765.37;
    }
    leakage_power () {
      when : "IN";
      value : 22471.22;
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
        cell_rise (si_slew) { values ("0.8060, 0.8227, 0.8904, 1.1172"); }
        rise_transition (si_slew) { values ("1.1472, 1.1462, 1.1462, 1.2105"); }
        cell_fall (si_slew) { values ("0.6699, 0.6698, 0.6697, 0.6962"); }
        fall_transition (si_slew) { values ("0.5724, 0.5724, 0.5719, 0.6654"); }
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
    area : 70.1568;
    dont_touch : true;
    /* supply current 40.00 uA with 20 uA drawn out of VBP and of VBPC (VBP = 0.542 V, VBPC = 0.340 V) */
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
