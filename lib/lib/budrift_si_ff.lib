library (budrift_si_ff) {
  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_ff 1.32 V -40 C, bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. Written by char/si/liberty.py from char/si_logic/libchar.py";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (budrift_si_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : budrift_si_ff;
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
    /* supply current 21.36 uA mean over the input states; ripple p-p 4.8 uA at slew 0.03 ns */
    cell_leakage_power : 28198.65;
    leakage_power () {
      when : "!IN";
      value : 27479.52;
    }
    leakage_power () {
      when : "IN";
      value : 28917.78;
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
        cell_rise (si_slew) { values ("0.2309, 0.3158, 0.4395, 0.6220"); }
        rise_transition (si_slew) { values ("0.7950, 0.7897, 0.7990, 0.8704"); }
        cell_fall (si_slew) { values ("0.3747, 0.3850, 0.4199, 0.5007"); }
        fall_transition (si_slew) { values ("0.1198, 0.1201, 0.1206, 0.2388"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    dont_touch : true;
    /* supply current 43.22 uA mean over the input states; ripple p-p 10.7 uA at slew 0.03 ns */
    cell_leakage_power : 57048.98;
    leakage_power () {
      when : "!IN";
      value : 54646.92;
    }
    leakage_power () {
      when : "IN";
      value : 59451.04;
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
        cell_rise (si_slew) { values ("0.5053, 0.5110, 0.5429, 0.6871"); }
        rise_transition (si_slew) { values ("0.9045, 0.8853, 0.8684, 0.8993"); }
        cell_fall (si_slew) { values ("0.5416, 0.5498, 0.5803, 0.6797"); }
        fall_transition (si_slew) { values ("0.1701, 0.1705, 0.1714, 0.2314"); }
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
        cell_rise (si_slew) { values ("0.4361, 0.4455, 0.4921, 0.6589"); }
        rise_transition (si_slew) { values ("0.8713, 0.8589, 0.8546, 0.9040"); }
        cell_fall (si_slew) { values ("0.5325, 0.5407, 0.5712, 0.6704"); }
        fall_transition (si_slew) { values ("0.1679, 0.1682, 0.1689, 0.2302"); }
      }
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 65.48 uA mean over the input states; ripple p-p 15.7 uA at slew 0.03 ns */
    cell_leakage_power : 86436.26;
    leakage_power () {
      when : "!IN";
      value : 81527.76;
    }
    leakage_power () {
      when : "IN";
      value : 91344.75;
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
        cell_rise (si_slew) { values ("0.5724, 0.5764, 0.5999, 0.7247"); }
        rise_transition (si_slew) { values ("0.9518, 0.9256, 0.9004, 0.9168"); }
        cell_fall (si_slew) { values ("0.7186, 0.7255, 0.7527, 0.8474"); }
        fall_transition (si_slew) { values ("0.2247, 0.2251, 0.2262, 0.2440"); }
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
        cell_rise (si_slew) { values ("0.5143, 0.5195, 0.5491, 0.6935"); }
        rise_transition (si_slew) { values ("0.9322, 0.9118, 0.8982, 0.9344"); }
        cell_fall (si_slew) { values ("0.7078, 0.7147, 0.7418, 0.8370"); }
        fall_transition (si_slew) { values ("0.2215, 0.2218, 0.2229, 0.2415"); }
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
        cell_rise (si_slew) { values ("0.5330, 0.5377, 0.5648, 0.7022"); }
        rise_transition (si_slew) { values ("0.9366, 0.9147, 0.8969, 0.9252"); }
        cell_fall (si_slew) { values ("0.7100, 0.7170, 0.7441, 0.8392"); }
        fall_transition (si_slew) { values ("0.2236, 0.2240, 0.2251, 0.2434"); }
      }
    }
  }
  cell (si_nor2_f1) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 21.57 uA mean over the input states; ripple p-p 4.5 uA at slew 0.03 ns */
    cell_leakage_power : 28478.91;
    leakage_power () {
      when : "!A&!B";
      value : 27455.80;
    }
    leakage_power () {
      when : "!A&B";
      value : 28988.55;
    }
    leakage_power () {
      when : "A&!B";
      value : 28992.37;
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
        cell_rise (si_slew) { values ("0.5311, 0.5363, 0.5638, 0.6961"); }
        rise_transition (si_slew) { values ("0.9065, 0.8863, 0.8673, 0.8810"); }
        cell_fall (si_slew) { values ("0.3920, 0.4022, 0.4369, 0.5253"); }
        fall_transition (si_slew) { values ("0.1414, 0.1418, 0.1427, 0.2649"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5296, 0.5346, 0.5637, 0.6963"); }
        rise_transition (si_slew) { values ("0.9086, 0.8886, 0.8690, 0.8793"); }
        cell_fall (si_slew) { values ("0.3765, 0.3870, 0.4222, 0.5102"); }
        fall_transition (si_slew) { values ("0.1391, 0.1393, 0.1400, 0.2649"); }
      }
    }
  }
  cell (si_nor3_f1) {
    area : 77.4144;
    dont_touch : true;
    /* supply current 21.67 uA mean over the input states; ripple p-p 4.5 uA at slew 0.03 ns */
    cell_leakage_power : 28602.93;
    leakage_power () {
      when : "!A&!B&!C";
      value : 27446.03;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 28994.24;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 28986.91;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 28984.53;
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
        cell_rise (si_slew) { values ("0.5091, 0.5130, 0.5359, 0.6455"); }
        rise_transition (si_slew) { values ("0.9038, 0.8821, 0.8553, 0.8425"); }
        cell_fall (si_slew) { values ("0.3159, 0.3280, 0.3682, 0.4628"); }
        fall_transition (si_slew) { values ("0.1536, 0.1538, 0.1583, 0.3461"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5104, 0.5144, 0.5392, 0.6484"); }
        rise_transition (si_slew) { values ("0.9032, 0.8814, 0.8546, 0.8426"); }
        cell_fall (si_slew) { values ("0.3220, 0.3340, 0.3736, 0.4701"); }
        fall_transition (si_slew) { values ("0.1544, 0.1548, 0.1584, 0.3401"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5165, 0.5207, 0.5455, 0.6536"); }
        rise_transition (si_slew) { values ("0.9022, 0.8798, 0.8530, 0.8434"); }
        cell_fall (si_slew) { values ("0.3462, 0.3577, 0.3975, 0.4941"); }
        fall_transition (si_slew) { values ("0.1581, 0.1585, 0.1604, 0.3272"); }
      }
    }
  }
  cell (si_nor2_f2) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 43.87 uA mean over the input states; ripple p-p 10.5 uA at slew 0.03 ns */
    cell_leakage_power : 57910.43;
    leakage_power () {
      when : "!A&!B";
      value : 54447.35;
    }
    leakage_power () {
      when : "!A&B";
      value : 59639.90;
    }
    leakage_power () {
      when : "A&!B";
      value : 59644.03;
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
        cell_rise (si_slew) { values ("0.6102, 0.6139, 0.6352, 0.7507"); }
        rise_transition (si_slew) { values ("0.9992, 0.9669, 0.9199, 0.8927"); }
        cell_fall (si_slew) { values ("0.5492, 0.5576, 0.5883, 0.6899"); }
        fall_transition (si_slew) { values ("0.1902, 0.1906, 0.1916, 0.2536"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6102, 0.6139, 0.6374, 0.7531"); }
        rise_transition (si_slew) { values ("0.9984, 0.9661, 0.9201, 0.8961"); }
        cell_fall (si_slew) { values ("0.5568, 0.5649, 0.5949, 0.6956"); }
        fall_transition (si_slew) { values ("0.1890, 0.1889, 0.1885, 0.2384"); }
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
        cell_rise (si_slew) { values ("0.5570, 0.5616, 0.5871, 0.7184"); }
        rise_transition (si_slew) { values ("0.9537, 0.9282, 0.8956, 0.8922"); }
        cell_fall (si_slew) { values ("0.5379, 0.5463, 0.5771, 0.6785"); }
        fall_transition (si_slew) { values ("0.1849, 0.1852, 0.1861, 0.2500"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5570, 0.5617, 0.5894, 0.7208"); }
        rise_transition (si_slew) { values ("0.9536, 0.9281, 0.8963, 0.8956"); }
        cell_fall (si_slew) { values ("0.5455, 0.5537, 0.5838, 0.6842"); }
        fall_transition (si_slew) { values ("0.1839, 0.1838, 0.1834, 0.2364"); }
      }
    }
  }
  cell (si_nor3_f2) {
    area : 125.7984;
    dont_touch : true;
    /* supply current 44.25 uA mean over the input states; ripple p-p 10.1 uA at slew 0.03 ns */
    cell_leakage_power : 58403.66;
    leakage_power () {
      when : "!A&!B&!C";
      value : 54331.19;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 59753.08;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 59741.96;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 59788.42;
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
        cell_rise (si_slew) { values ("0.6869, 0.6898, 0.7068, 0.8033"); }
        rise_transition (si_slew) { values ("1.0772, 1.0348, 0.9628, 0.8912"); }
        cell_fall (si_slew) { values ("0.5753, 0.5835, 0.6140, 0.7177"); }
        fall_transition (si_slew) { values ("0.2149, 0.2153, 0.2163, 0.2715"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6869, 0.6899, 0.7090, 0.8061"); }
        rise_transition (si_slew) { values ("1.0768, 1.0347, 0.9638, 0.8951"); }
        cell_fall (si_slew) { values ("0.5768, 0.5849, 0.6146, 0.7163"); }
        fall_transition (si_slew) { values ("0.2099, 0.2097, 0.2094, 0.2542"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7082, 0.7109, 0.7286, 0.8220"); }
        rise_transition (si_slew) { values ("1.0929, 1.0484, 0.9723, 0.8942"); }
        cell_fall (si_slew) { values ("0.6051, 0.6130, 0.6439, 0.7442"); }
        fall_transition (si_slew) { values ("0.2213, 0.2211, 0.2207, 0.2559"); }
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
        cell_rise (si_slew) { values ("0.6435, 0.6469, 0.6662, 0.7734"); }
        rise_transition (si_slew) { values ("1.0301, 0.9932, 0.9344, 0.8863"); }
        cell_fall (si_slew) { values ("0.5637, 0.5719, 0.6025, 0.7061"); }
        fall_transition (si_slew) { values ("0.2071, 0.2074, 0.2084, 0.2664"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6387, 0.6423, 0.6640, 0.7725"); }
        rise_transition (si_slew) { values ("1.0239, 0.9884, 0.9321, 0.8875"); }
        cell_fall (si_slew) { values ("0.5636, 0.5717, 0.6015, 0.7032"); }
        fall_transition (si_slew) { values ("0.2035, 0.2033, 0.2029, 0.2516"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6703, 0.6733, 0.6931, 0.7960"); }
        rise_transition (si_slew) { values ("1.0561, 1.0153, 0.9498, 0.8932"); }
        cell_fall (si_slew) { values ("0.5953, 0.6032, 0.6342, 0.7345"); }
        fall_transition (si_slew) { values ("0.2126, 0.2125, 0.2123, 0.2514"); }
      }
    }
  }
  cell (si_latch_rs) {
    area : 74.9952;
    dont_touch : true;
    /* supply current 49.93 uA mean over the input states; ripple p-p 6.1 uA at slew 0.03 ns */
    cell_leakage_power : 65913.21;
    leakage_power () {
      when : "!S&!R";
      value : 65299.07;
    }
    leakage_power () {
      when : "!S&R";
      value : 65878.32;
    }
    leakage_power () {
      when : "S&!R";
      value : 66562.23;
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
        fall_constraint (si_sh) { values ("0.0664, 0.0664, 0.0732, 0.1211"); }
      }
      /* S release vs R release (both asserted before); bisection, 10 % push-out */
      timing () {
        related_pin : "R";
        timing_type : non_seq_hold_falling;
        fall_constraint (si_sh) { values ("0.0732, 0.0732, 0.0732, 0.0869"); }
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
        cell_rise (si_slew) { values ("1.0517, 1.0500, 1.0550, 1.1167"); }
        rise_transition (si_slew) { values ("1.3569, 1.3598, 1.3186, 1.1726"); }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (si_slew) { values ("1.6860, 1.6853, 1.6834, 1.6763"); }
        fall_transition (si_slew) { values ("0.5040, 0.5045, 0.5074, 0.5234"); }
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
        cell_fall (si_slew) { values ("1.7675, 1.7676, 1.7665, 1.7576"); }
        fall_transition (si_slew) { values ("0.5096, 0.5098, 0.5120, 0.5263"); }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (si_slew) { values ("1.0265, 1.0262, 1.0383, 1.1114"); }
        rise_transition (si_slew) { values ("1.3484, 1.3465, 1.2860, 1.1257"); }
      }
    }
  }
  cell (si_vi) {
    area : 36.2880;
    dont_touch : true;
    /* supply current 21.26 uA mean over the input states; ripple p-p 59.3 uA at slew 0.03 ns */
    cell_leakage_power : 28063.08;
    leakage_power () {
      when : "!IN";
      value : 27475.16;
    }
    leakage_power () {
      when : "IN";
      value : 28651.01;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (IN) {
      direction : input;
      /* voltage input (CMOS levels) */
      capacitance : 0.00236;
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
        cell_rise (si_slew) { values ("0.0259, 0.0388, 0.0778, 0.1892"); }
        rise_transition (si_slew) { values ("0.5779, 0.5930, 0.6083, 0.6647"); }
        cell_fall (si_slew) { values ("0.0003, -0.0118, -0.0426, -0.1233"); }
        fall_transition (si_slew) { values ("0.0029, 0.0167, 0.0494, 0.1306"); }
      }
    }
  }
  cell (si_iv) {
    area : 48.3840;
    dont_touch : true;
    /* supply current 12.22 uA mean over the input states; ripple p-p 35.5 uA at slew 0.03 ns */
    cell_leakage_power : 16126.52;
    leakage_power () {
      when : "!IN";
      value : 3676.29;
    }
    leakage_power () {
      when : "IN";
      value : 28576.74;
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
        cell_rise (si_slew) { values ("1.0260, 1.0443, 1.1141, 1.3400"); }
        rise_transition (si_slew) { values ("1.4907, 1.4884, 1.4812, 1.4598"); }
        cell_fall (si_slew) { values ("0.6713, 0.6712, 0.6712, 0.6954"); }
        fall_transition (si_slew) { values ("0.6451, 0.6451, 0.6442, 0.7432"); }
      }
    }
  }
  cell (si_bias) {
    area : 31.4496;
    dont_touch : true;
    /* supply current 20.00 uA with the 20 uA reference drawn out of VBP (VBP = 0.835 V) */
    cell_leakage_power : 26400.00;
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
    /* supply current 40.00 uA with 20 uA drawn out of VBP and of VBPC (VBP = 0.822 V, VBPC = 0.679 V) */
    cell_leakage_power : 52800.00;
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
    cell_leakage_power : 29065.05;
    leakage_power () {
      when : "!B0&!B1";
      value : 24601.05;
    }
    leakage_power () {
      when : "B0&!B1";
      value : 27588.12;
    }
    leakage_power () {
      when : "!B0&B1";
      value : 30558.23;
    }
    leakage_power () {
      when : "B0&B1";
      value : 33512.79;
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
      capacitance : 0.00231;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.00437;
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
    cell_leakage_power : 14532.52;
    leakage_power () {
      when : "!B2&!B3";
      value : 5571.46;
    }
    leakage_power () {
      when : "B2&!B3";
      value : 11629.98;
    }
    leakage_power () {
      when : "!B2&B3";
      value : 17555.01;
    }
    leakage_power () {
      when : "B2&B3";
      value : 23373.65;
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
      capacitance : 0.00857;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      /* code bit (CMOS levels): switches a binary-weighted branch; static, no timing */
      capacitance : 0.01689;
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
