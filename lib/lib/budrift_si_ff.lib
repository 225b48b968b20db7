library (budrift_si_ff) {
  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_ff 1.32 V -40 C, bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. Written by char/si/liberty.py from char/si/libchar.py";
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
    /* supply current 21.20 uA mean over the input states; ripple p-p 4.8 uA at slew 0.03 ns */
    cell_leakage_power : 27978.43;
    leakage_power () {
      when : "!IN";
      value : 27515.20;
    }
    leakage_power () {
      when : "IN";
      value : 28441.65;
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
        cell_rise (si_slew) { values ("0.2509, 0.3338, 0.4517, 0.6438"); }
        rise_transition (si_slew) { values ("0.8108, 0.8037, 0.8059, 0.8086"); }
        cell_fall (si_slew) { values ("0.3747, 0.3850, 0.4216, 0.5023"); }
        fall_transition (si_slew) { values ("0.1188, 0.1188, 0.1186, 0.2293"); }
      }
    }
  }
  cell (si_inv_f2) {
    area : 65.3184;
    dont_touch : true;
    /* supply current 42.39 uA mean over the input states; ripple p-p 11.3 uA at slew 0.03 ns */
    cell_leakage_power : 55956.97;
    leakage_power () {
      when : "!IN";
      value : 55030.35;
    }
    leakage_power () {
      when : "IN";
      value : 56883.60;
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
        cell_rise (si_slew) { values ("0.5627, 0.5688, 0.6018, 0.7569"); }
        rise_transition (si_slew) { values ("1.0043, 0.9839, 0.9590, 0.8895"); }
        cell_fall (si_slew) { values ("0.5416, 0.5498, 0.5820, 0.6814"); }
        fall_transition (si_slew) { values ("0.1683, 0.1683, 0.1684, 0.2241"); }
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
        cell_rise (si_slew) { values ("0.4987, 0.5063, 0.5474, 0.7249"); }
        rise_transition (si_slew) { values ("0.9661, 0.9513, 0.9379, 0.8904"); }
        cell_fall (si_slew) { values ("0.5325, 0.5407, 0.5730, 0.6721"); }
        fall_transition (si_slew) { values ("0.1664, 0.1664, 0.1663, 0.2232"); }
      }
    }
  }
  cell (si_inv_f3) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 63.59 uA mean over the input states; ripple p-p 17.9 uA at slew 0.03 ns */
    cell_leakage_power : 83940.72;
    leakage_power () {
      when : "!IN";
      value : 82544.86;
    }
    leakage_power () {
      when : "IN";
      value : 85336.59;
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
        cell_rise (si_slew) { values ("0.6928, 0.6980, 0.7262, 0.8583"); }
        rise_transition (si_slew) { values ("1.2050, 1.1752, 1.1233, 0.9927"); }
        cell_fall (si_slew) { values ("0.7186, 0.7255, 0.7544, 0.8492"); }
        fall_transition (si_slew) { values ("0.2227, 0.2226, 0.2227, 0.2360"); }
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
        cell_rise (si_slew) { values ("0.6324, 0.6381, 0.6694, 0.8207"); }
        rise_transition (si_slew) { values ("1.1730, 1.1483, 1.1110, 1.0040"); }
        cell_fall (si_slew) { values ("0.7078, 0.7147, 0.7435, 0.8389"); }
        fall_transition (si_slew) { values ("0.2198, 0.2199, 0.2199, 0.2337"); }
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
        cell_rise (si_slew) { values ("0.6515, 0.6569, 0.6870, 0.8316"); }
        rise_transition (si_slew) { values ("1.1760, 1.1498, 1.1078, 0.9937"); }
        cell_fall (si_slew) { values ("0.7100, 0.7170, 0.7458, 0.8411"); }
        fall_transition (si_slew) { values ("0.2219, 0.2218, 0.2219, 0.2356"); }
      }
    }
  }
  cell (si_nor2_f1) {
    area : 70.1568;
    dont_touch : true;
    /* supply current 21.31 uA mean over the input states; ripple p-p 4.5 uA at slew 0.03 ns */
    cell_leakage_power : 28132.81;
    leakage_power () {
      when : "!A&!B";
      value : 27515.20;
    }
    leakage_power () {
      when : "!A&B";
      value : 28441.61;
    }
    leakage_power () {
      when : "A&!B";
      value : 28441.62;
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
        cell_rise (si_slew) { values ("0.5513, 0.5570, 0.5878, 0.7310"); }
        rise_transition (si_slew) { values ("0.9324, 0.9095, 0.8814, 0.8298"); }
        cell_fall (si_slew) { values ("0.3920, 0.4022, 0.4387, 0.5270"); }
        fall_transition (si_slew) { values ("0.1395, 0.1395, 0.1395, 0.2538"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5496, 0.5552, 0.5857, 0.7292"); }
        rise_transition (si_slew) { values ("0.9354, 0.9125, 0.8842, 0.8310"); }
        cell_fall (si_slew) { values ("0.3767, 0.3872, 0.4244, 0.5110"); }
        fall_transition (si_slew) { values ("0.1375, 0.1375, 0.1371, 0.2592"); }
      }
    }
  }
  cell (si_nor3_f1) {
    area : 77.4144;
    dont_touch : true;
    /* supply current 21.36 uA mean over the input states; ripple p-p 4.6 uA at slew 0.03 ns */
    cell_leakage_power : 28192.03;
    leakage_power () {
      when : "!A&!B&!C";
      value : 27515.20;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 28417.64;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 28417.63;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 28417.65;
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
        cell_rise (si_slew) { values ("0.5525, 0.5573, 0.5837, 0.7074"); }
        rise_transition (si_slew) { values ("0.9447, 0.9178, 0.8796, 0.8137"); }
        cell_fall (si_slew) { values ("0.3482, 0.3597, 0.3994, 0.4969"); }
        fall_transition (si_slew) { values ("0.1565, 0.1564, 0.1574, 0.3171"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5442, 0.5491, 0.5754, 0.7003"); }
        rise_transition (si_slew) { values ("0.9430, 0.9173, 0.8799, 0.8140"); }
        cell_fall (si_slew) { values ("0.3243, 0.3363, 0.3777, 0.4732"); }
        fall_transition (si_slew) { values ("0.1527, 0.1526, 0.1553, 0.3289"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.5428, 0.5476, 0.5739, 0.6991"); }
        rise_transition (si_slew) { values ("0.9430, 0.9175, 0.8802, 0.8142"); }
        cell_fall (si_slew) { values ("0.3194, 0.3314, 0.3732, 0.4682"); }
        fall_transition (si_slew) { values ("0.1518, 0.1517, 0.1549, 0.3314"); }
      }
    }
  }
  cell (si_nor2_f2) {
    area : 91.9296;
    dont_touch : true;
    /* supply current 42.63 uA mean over the input states; ripple p-p 11.2 uA at slew 0.03 ns */
    cell_leakage_power : 56265.93;
    leakage_power () {
      when : "!A&!B";
      value : 55030.35;
    }
    leakage_power () {
      when : "!A&B";
      value : 56883.71;
    }
    leakage_power () {
      when : "A&!B";
      value : 56883.73;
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
        cell_rise (si_slew) { values ("0.6863, 0.6913, 0.7181, 0.8443"); }
        rise_transition (si_slew) { values ("1.1326, 1.1000, 1.0440, 0.9205"); }
        cell_fall (si_slew) { values ("0.5492, 0.5576, 0.5900, 0.6917"); }
        fall_transition (si_slew) { values ("0.1877, 0.1877, 0.1878, 0.2460"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6858, 0.6909, 0.7178, 0.8442"); }
        rise_transition (si_slew) { values ("1.1326, 1.1002, 1.0446, 0.9225"); }
        cell_fall (si_slew) { values ("0.5603, 0.5685, 0.6007, 0.7024"); }
        fall_transition (si_slew) { values ("0.1897, 0.1897, 0.1898, 0.2441"); }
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
        cell_rise (si_slew) { values ("0.6288, 0.6344, 0.6640, 0.8055"); }
        rise_transition (si_slew) { values ("1.0793, 1.0520, 1.0089, 0.9090"); }
        cell_fall (si_slew) { values ("0.5379, 0.5463, 0.5788, 0.6802"); }
        fall_transition (si_slew) { values ("0.1827, 0.1827, 0.1826, 0.2425"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.6284, 0.6336, 0.6638, 0.8055"); }
        rise_transition (si_slew) { values ("1.0798, 1.0528, 1.0101, 0.9113"); }
        cell_fall (si_slew) { values ("0.5490, 0.5573, 0.5895, 0.6910"); }
        fall_transition (si_slew) { values ("0.1848, 0.1848, 0.1848, 0.2407"); }
      }
    }
  }
  cell (si_nor3_f2) {
    area : 125.7984;
    dont_touch : true;
    /* supply current 42.74 uA mean over the input states; ripple p-p 11.1 uA at slew 0.03 ns */
    cell_leakage_power : 56420.55;
    leakage_power () {
      when : "!A&!B&!C";
      value : 55030.34;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 56883.90;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 56883.91;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 56884.03;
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
        cell_rise (si_slew) { values ("0.8360, 0.8402, 0.8630, 0.9646"); }
        rise_transition (si_slew) { values ("1.2768, 1.2407, 1.1439, 0.9640"); }
        cell_fall (si_slew) { values ("0.6158, 0.6238, 0.6551, 0.7582"); }
        fall_transition (si_slew) { values ("0.2256, 0.2256, 0.2257, 0.2650"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.8112, 0.8154, 0.8386, 0.9427"); }
        rise_transition (si_slew) { values ("1.2604, 1.2227, 1.1319, 0.9588"); }
        cell_fall (si_slew) { values ("0.5667, 0.5751, 0.6076, 0.7117"); }
        fall_transition (si_slew) { values ("0.2130, 0.2130, 0.2131, 0.2693"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.8094, 0.8137, 0.8371, 0.9416"); }
        rise_transition (si_slew) { values ("1.2542, 1.2175, 1.1277, 0.9575"); }
        cell_fall (si_slew) { values ("0.5828, 0.5910, 0.6230, 0.7266"); }
        fall_transition (si_slew) { values ("0.2150, 0.2150, 0.2151, 0.2655"); }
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
        cell_rise (si_slew) { values ("0.7488, 0.7535, 0.7790, 0.8958"); }
        rise_transition (si_slew) { values ("1.2108, 1.1746, 1.1024, 0.9562"); }
        cell_fall (si_slew) { values ("0.5999, 0.6079, 0.6393, 0.7425"); }
        fall_transition (si_slew) { values ("0.2119, 0.2119, 0.2119, 0.2546"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7170, 0.7219, 0.7481, 0.8699"); }
        rise_transition (si_slew) { values ("1.1745, 1.1399, 1.0737, 0.9381"); }
        cell_fall (si_slew) { values ("0.5487, 0.5572, 0.5898, 0.6937"); }
        fall_transition (si_slew) { values ("0.2006, 0.2005, 0.2004, 0.2600"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.7156, 0.7206, 0.7470, 0.8691"); }
        rise_transition (si_slew) { values ("1.1708, 1.1367, 1.0714, 0.9385"); }
        cell_fall (si_slew) { values ("0.5649, 0.5732, 0.6054, 0.7088"); }
        fall_transition (si_slew) { values ("0.2029, 0.2029, 0.2028, 0.2567"); }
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
    /* supply current 12.25 uA mean over the input states; ripple p-p 35.4 uA at slew 0.03 ns */
    cell_leakage_power : 16164.75;
    leakage_power () {
      when : "!IN";
      value : 3752.58;
    }
    leakage_power () {
      when : "IN";
      value : 28576.92;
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
        cell_rise (si_slew) { values ("1.0338, 1.0520, 1.1217, 1.3472"); }
        rise_transition (si_slew) { values ("1.5058, 1.5034, 1.4959, 1.4705"); }
        cell_fall (si_slew) { values ("0.6742, 0.6741, 0.6742, 0.6986"); }
        fall_transition (si_slew) { values ("0.6530, 0.6529, 0.6520, 0.7505"); }
      }
    }
  }
  cell (si_inv_f1c) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 19.75 uA mean over the input states; ripple p-p 2.2 uA at slew 0.03 ns */
    cell_leakage_power : 26074.46;
    leakage_power () {
      when : "!IN";
      value : 25941.30;
    }
    leakage_power () {
      when : "IN";
      value : 26207.62;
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
        cell_rise (si_slew) { values ("0.0665, 0.1225, 0.2543, 0.5360"); }
        rise_transition (si_slew) { values ("0.4973, 0.5209, 0.5850, 0.7890"); }
        cell_fall (si_slew) { values ("0.1679, 0.1727, 0.1716, 0.0400"); }
        fall_transition (si_slew) { values ("0.0407, 0.0405, 0.0785, 0.2278"); }
      }
    }
  }
  cell (si_inv_f2c) {
    area : 79.8336;
    dont_touch : true;
    /* supply current 39.51 uA mean over the input states; ripple p-p 3.5 uA at slew 0.03 ns */
    cell_leakage_power : 52148.46;
    leakage_power () {
      when : "!IN";
      value : 51883.08;
    }
    leakage_power () {
      when : "IN";
      value : 52413.85;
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
        cell_rise (si_slew) { values ("0.1102, 0.1569, 0.3122, 0.6117"); }
        rise_transition (si_slew) { values ("0.6017, 0.6097, 0.6569, 0.8177"); }
        cell_fall (si_slew) { values ("0.2567, 0.2607, 0.2753, 0.1921"); }
        fall_transition (si_slew) { values ("0.0657, 0.0656, 0.0827, 0.2024"); }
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
        cell_rise (si_slew) { values ("0.0825, 0.1305, 0.2663, 0.5617"); }
        rise_transition (si_slew) { values ("0.5561, 0.5722, 0.6332, 0.8314"); }
        cell_fall (si_slew) { values ("0.2492, 0.2533, 0.2674, 0.1809"); }
        fall_transition (si_slew) { values ("0.0638, 0.0638, 0.0814, 0.1966"); }
      }
    }
  }
  cell (si_nor2_f1c) {
    area : 55.6416;
    dont_touch : true;
    /* supply current 19.79 uA mean over the input states; ripple p-p 2.2 uA at slew 0.03 ns */
    cell_leakage_power : 26118.85;
    leakage_power () {
      when : "!A&!B";
      value : 25941.33;
    }
    leakage_power () {
      when : "!A&B";
      value : 26207.61;
    }
    leakage_power () {
      when : "A&!B";
      value : 26207.59;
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
        cell_rise (si_slew) { values ("0.0969, 0.1516, 0.3124, 0.6047"); }
        rise_transition (si_slew) { values ("0.5814, 0.5932, 0.6377, 0.7883"); }
        cell_fall (si_slew) { values ("0.1729, 0.1776, 0.1792, 0.0551"); }
        fall_transition (si_slew) { values ("0.0461, 0.0460, 0.0869, 0.2488"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew) { values ("0.0840, 0.1417, 0.2997, 0.5910"); }
        rise_transition (si_slew) { values ("0.5630, 0.5780, 0.6242, 0.7795"); }
        cell_fall (si_slew) { values ("0.1491, 0.1544, 0.1493, 0.0159"); }
        fall_transition (si_slew) { values ("0.0411, 0.0409, 0.0909, 0.2709"); }
      }
    }
  }
  cell (si_tdc_slice) {
    area : 551.5776;
    dont_touch : true;
    /* supply current 260.65 uA mean over the input states; ripple p-p 158.8 uA at slew 0.15 ns, its own bias diode's 20 uA included */
    cell_leakage_power : 344061.10;
    leakage_power () {
      when : "!IN&!STOPN";
      value : 346368.68;
    }
    leakage_power () {
      when : "!IN&STOPN";
      value : 389750.23;
    }
    leakage_power () {
      when : "IN&!STOPN";
      value : 343518.66;
    }
    leakage_power () {
      when : "IN&STOPN";
      value : 296606.82;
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
        rise_constraint (scalar) { values ("3.3125"); }
      }
      timing () {
        related_pin : "STOPN";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-2.9375"); }
      }
    }
    pin (STOPN) {
      direction : input;
      /* voltage input (CMOS levels), active low: the sampling latch is transparent while STOPN is high and holds D once it falls */
      capacitance : 0.01884;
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
        cell_rise (si_slew_si_tdc_slice) { values ("1.2767, 1.4574"); }
        rise_transition (si_slew_si_tdc_slice) { values ("0.9987, 0.9744"); }
        cell_fall (si_slew_si_tdc_slice) { values ("1.2836, 1.4019"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.4027, 0.4095"); }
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
        cell_rise (si_slew_si_tdc_slice) { values ("5.3965, 5.5764"); }
        rise_transition (si_slew_si_tdc_slice) { values ("1.0129, 1.0110"); }
        cell_fall (si_slew_si_tdc_slice) { values ("3.4907, 3.6015"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.7127, 0.7118"); }
      }
      timing () {
        related_pin : "STOPN";
        timing_type : rising_edge;
        cell_rise (si_slew_si_tdc_slice) { values ("3.3891, 3.2841"); }
        rise_transition (si_slew_si_tdc_slice) { values ("1.0388, 1.0381"); }
        cell_fall (si_slew_si_tdc_slice) { values ("2.0963, 1.9803"); }
        fall_transition (si_slew_si_tdc_slice) { values ("0.6576, 0.6573"); }
      }
    }
  }
  cell (si_dco_stage) {
    area : 45.9648;
    dont_touch : true;
    /* supply current 21.20 uA mean over the input states; ripple p-p 4.8 uA at slew 0.03 ns */
    cell_leakage_power : 27978.43;
    leakage_power () {
      when : "!IN";
      value : 27515.20;
    }
    leakage_power () {
      when : "IN";
      value : 28441.65;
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
        cell_rise (si_slew) { values ("0.3715, 0.3977, 0.4726, 0.6560"); }
        rise_transition (si_slew) { values ("0.8262, 0.8172, 0.8157, 0.8105"); }
        cell_fall (si_slew) { values ("0.3830, 0.3931, 0.4296, 0.5117"); }
        fall_transition (si_slew) { values ("0.1217, 0.1217, 0.1216, 0.2297"); }
      }
    }
  }
  cell (si_bbpd) {
    area : 275.7888;
    dont_touch : true;
    /* supply current 138.69 uA mean over the input states; ripple p-p 114.2 uA at slew 0.15 ns, its own bias diode's 20 uA included */
    cell_leakage_power : 183074.16;
    leakage_power () {
      when : "!A&!B";
      value : 203049.57;
    }
    leakage_power () {
      when : "!A&B";
      value : 176004.38;
    }
    leakage_power () {
      when : "A&!B";
      value : 175809.24;
    }
    leakage_power () {
      when : "A&B";
      value : 177433.45;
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
      capacitance : 0.00240;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      /* voltage input (CMOS levels): a clock; the first to rise decides UP / DN */
      capacitance : 0.00240;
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
        cell_rise (si_slew_si_bbpd) { values ("1.8182, 1.7076"); }
        rise_transition (si_slew_si_bbpd) { values ("1.0387, 1.0349"); }
        cell_fall (si_slew_si_bbpd) { values ("1.9756, 2.0696"); }
        fall_transition (si_slew_si_bbpd) { values ("0.7293, 0.7290"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (si_slew_si_bbpd) { values ("2.9720, 3.0628"); }
        rise_transition (si_slew_si_bbpd) { values ("1.0037, 1.0032"); }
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
        cell_rise (si_slew_si_bbpd) { values ("1.7808, 1.6738"); }
        rise_transition (si_slew_si_bbpd) { values ("0.9119, 0.9093"); }
        cell_fall (si_slew_si_bbpd) { values ("1.8921, 1.9843"); }
        fall_transition (si_slew_si_bbpd) { values ("0.6625, 0.6624"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (si_slew_si_bbpd) { values ("2.9030, 2.9957"); }
        rise_transition (si_slew_si_bbpd) { values ("0.8754, 0.8749"); }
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
    area : 67.7376;
    dont_touch : true;
    /* supply current 40.00 uA with 20 uA drawn out of VBP and of VBPC (VBP = 0.830 V, VBPC = 0.552 V) */
    cell_leakage_power : 52800.36;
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
