library (budrift_tt) {
  comment : "Budrift CMOS row cells, ngspice mos_tt 1.2 V 25 C, tanh input edges";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (budrift_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : budrift_tt;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (buf_x1) {
    area : 14.5152;
    cell_footprint : "buf";
    cell_leakage_power : 104.567;
    leakage_power () {
      value : 108.237;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 100.897;
      when : "A";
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
    pin (X) {
      direction : "output";
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0562192, 0.121975, 0.165202, 0.236381, 0.355373, 0.553579, 0.88386", \
            "0.0885402, 0.154722, 0.198065, 0.269348, 0.388413, 0.586667, 0.916978", \
            "0.110967, 0.178007, 0.221384, 0.292691, 0.411775, 0.610037, 0.940346", \
            "0.143905, 0.213289, 0.256592, 0.327887, 0.446977, 0.645219, 0.975509", \
            "0.189586, 0.264703, 0.307621, 0.378715, 0.49772, 0.695892, 1.02612", \
            "0.25082, 0.337582, 0.380513, 0.451179, 0.569804, 0.767767, 1.09782", \
            "0.33258, 0.439583, 0.485079, 0.555951, 0.674594, 0.872405, 1.2022" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173753, 0.104814, 0.167072, 0.270139, 0.442755, 0.730473, 1.21002", \
            "0.0199133, 0.105154, 0.167246, 0.270217, 0.44278, 0.730479, 1.21002", \
            "0.0232594, 0.10575, 0.167627, 0.270476, 0.4429, 0.730516, 1.21003", \
            "0.0300537, 0.107281, 0.168482, 0.271073, 0.443347, 0.730799, 1.21014", \
            "0.0402462, 0.110759, 0.170469, 0.272278, 0.444203, 0.731408, 1.21053", \
            "0.0548171, 0.120583, 0.175746, 0.274982, 0.445744, 0.732573, 1.21145", \
            "0.0757531, 0.142268, 0.191048, 0.283529, 0.450868, 0.735901, 1.21345" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0616288, 0.117571, 0.152184, 0.208967, 0.303765, 0.461589, 0.724523", \
            "0.0931791, 0.150311, 0.185075, 0.241939, 0.336774, 0.494616, 0.757557", \
            "0.114747, 0.173325, 0.20823, 0.265187, 0.360066, 0.517922, 0.780843", \
            "0.145614, 0.207143, 0.242127, 0.299194, 0.394196, 0.552057, 0.814939", \
            "0.186587, 0.253909, 0.289055, 0.346037, 0.440949, 0.598854, 0.861766", \
            "0.237356, 0.315749, 0.35194, 0.408842, 0.503445, 0.661146, 0.923979", \
            "0.297734, 0.394321, 0.433945, 0.492458, 0.587562, 0.745326, 1.00792" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169805, 0.0810572, 0.126893, 0.203251, 0.331396, 0.545063, 0.901208", \
            "0.019456, 0.081797, 0.127306, 0.203436, 0.331457, 0.545074, 0.901212", \
            "0.0224037, 0.0830222, 0.128113, 0.203954, 0.331759, 0.545202, 0.901241", \
            "0.0290481, 0.0856521, 0.129797, 0.205111, 0.332592, 0.545762, 0.901521", \
            "0.0394006, 0.0914418, 0.133455, 0.207239, 0.334124, 0.546993, 0.902366", \
            "0.0538731, 0.102385, 0.141016, 0.211683, 0.336507, 0.548732, 0.903899", \
            "0.0748611, 0.124949, 0.158635, 0.224042, 0.344181, 0.553523, 0.906961" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00663412, 0.00722911, 0.00728051, 0.00731014, 0.00732122, 0.00733104, 0.0073349", \
            "0.006355, 0.00685344, 0.00694405, 0.00701132, 0.0070565, 0.00708265, 0.00709883", \
            "0.006361, 0.00679452, 0.00689697, 0.00697885, 0.00703967, 0.0070798, 0.00710473", \
            "0.00656196, 0.00689412, 0.00699968, 0.00709585, 0.00717211, 0.00722597, 0.00726426", \
            "0.00721015, 0.0073798, 0.00747417, 0.0075724, 0.00766257, 0.00773509, 0.00778453", \
            "0.00876995, 0.00869999, 0.00876897, 0.00885292, 0.00894287, 0.0090263, 0.00909469", \
            "0.0122778, 0.0118495, 0.0118604, 0.0119181, 0.0119931, 0.012076, 0.0121533" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00737605, 0.00801099, 0.00806142, 0.00809508, 0.00809608, 0.00811383, 0.00811864", \
            "0.00715375, 0.00771539, 0.00779862, 0.00785904, 0.00790035, 0.00792407, 0.00793943", \
            "0.00717386, 0.00768096, 0.00778348, 0.0078591, 0.00791146, 0.00794606, 0.00796828", \
            "0.00739205, 0.00779818, 0.00791173, 0.00800676, 0.00807776, 0.00812013, 0.0081527", \
            "0.00805417, 0.00829059, 0.00840202, 0.00850764, 0.00859608, 0.00866195, 0.00870309", \
            "0.00966174, 0.00960667, 0.00971223, 0.00980864, 0.00990601, 0.00998692, 0.0100472", \
            "0.0132015, 0.0127424, 0.0127747, 0.012851, 0.0129398, 0.0130271, 0.0131012" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00335259;
      rise_capacitance : 0.00337608;
      rise_capacitance_range (0.00237383, 0.00380243);
      fall_capacitance : 0.0033291;
      fall_capacitance_range (0.00234111, 0.00379769);
    }
  }
  cell (buf_x2) {
    area : 16.9344;
    cell_footprint : "buf";
    cell_leakage_power : 180.281;
    leakage_power () {
      value : 199.716;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 160.846;
      when : "A";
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
    pin (X) {
      direction : "output";
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577593, 0.0935528, 0.115587, 0.151474, 0.211166, 0.310391, 0.475603", \
            "0.091464, 0.127906, 0.149975, 0.185926, 0.24569, 0.344975, 0.510231", \
            "0.115136, 0.152969, 0.17503, 0.210972, 0.270746, 0.370028, 0.535276", \
            "0.150045, 0.191251, 0.213348, 0.249198, 0.308854, 0.408104, 0.573312", \
            "0.198648, 0.246492, 0.269277, 0.304895, 0.364314, 0.463314, 0.628421", \
            "0.263875, 0.322531, 0.347593, 0.383906, 0.442901, 0.54139, 0.706074", \
            "0.35117, 0.42398, 0.454646, 0.49505, 0.554966, 0.65323, 0.817621" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161443, 0.0582507, 0.0889876, 0.14032, 0.226555, 0.370384, 0.610138", \
            "0.0190827, 0.0591222, 0.0894586, 0.140536, 0.226655, 0.370419, 0.610148", \
            "0.022514, 0.0605513, 0.0903139, 0.141029, 0.226931, 0.37059, 0.610209", \
            "0.0295696, 0.0643952, 0.0924928, 0.142198, 0.227687, 0.371062, 0.61052", \
            "0.0411297, 0.0726117, 0.0984705, 0.145371, 0.229277, 0.372111, 0.611252", \
            "0.055294, 0.0884917, 0.111338, 0.15346, 0.233315, 0.374231, 0.612726", \
            "0.078809, 0.117446, 0.137592, 0.173558, 0.245877, 0.38092, 0.616683" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0659148, 0.0993412, 0.117684, 0.146726, 0.194501, 0.273637, 0.40524", \
            "0.0991481, 0.133508, 0.152061, 0.181252, 0.229109, 0.308282, 0.439895", \
            "0.122526, 0.158452, 0.177243, 0.206598, 0.254547, 0.33378, 0.465382", \
            "0.156419, 0.195604, 0.214879, 0.244475, 0.292546, 0.371823, 0.503438", \
            "0.202121, 0.247133, 0.267529, 0.29769, 0.345776, 0.424906, 0.55649", \
            "0.260436, 0.314474, 0.337415, 0.369291, 0.417851, 0.496757, 0.627991", \
            "0.332225, 0.398919, 0.4267, 0.462969, 0.514329, 0.593986, 0.725181" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173339, 0.0490147, 0.071192, 0.108583, 0.172107, 0.278709, 0.456712", \
            "0.0199176, 0.050351, 0.0720983, 0.109114, 0.172366, 0.278801, 0.456736", \
            "0.0233786, 0.0525487, 0.0736799, 0.110183, 0.17303, 0.279167, 0.456898", \
            "0.0291929, 0.0568914, 0.0773504, 0.112597, 0.174551, 0.28015, 0.457572", \
            "0.0414827, 0.0662263, 0.0848324, 0.117838, 0.177772, 0.282184, 0.459002", \
            "0.0553129, 0.0826542, 0.0985764, 0.128202, 0.18474, 0.285757, 0.461356", \
            "0.0791047, 0.109878, 0.125018, 0.150873, 0.200969, 0.296326, 0.467417" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116362, 0.0125713, 0.0127532, 0.0128842, 0.0129431, 0.0129975, 0.0130234", \
            "0.0113156, 0.0119651, 0.0121678, 0.0123491, 0.0124979, 0.012597, 0.0126618", \
            "0.0113485, 0.0118481, 0.0120412, 0.0122343, 0.0124018, 0.01253, 0.0126205", \
            "0.011687, 0.0119704, 0.0121337, 0.0123179, 0.0125011, 0.0126561, 0.0127699", \
            "0.012692, 0.0126592, 0.0127695, 0.0129191, 0.0130917, 0.0132617, 0.0134067", \
            "0.0151092, 0.0145999, 0.0146019, 0.0146994, 0.0148286, 0.0149836, 0.0151382", \
            "0.0205948, 0.0191752, 0.0190449, 0.0189947, 0.0190524, 0.0191512, 0.0192838" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116041, 0.0126548, 0.0128406, 0.012981, 0.0130007, 0.0130777, 0.013105", \
            "0.0113703, 0.0121331, 0.0123522, 0.0125312, 0.0126758, 0.0127637, 0.0128246", \
            "0.0114353, 0.0120356, 0.0122563, 0.0124616, 0.0126274, 0.0127408, 0.012823", \
            "0.0118174, 0.0121662, 0.0123667, 0.0125776, 0.0127701, 0.0129226, 0.0130224", \
            "0.012896, 0.0128595, 0.0130089, 0.0131969, 0.0133944, 0.0135715, 0.0137104", \
            "0.0154069, 0.0148143, 0.0147848, 0.0149843, 0.0151368, 0.0153121, 0.0154716", \
            "0.0209524, 0.0193144, 0.0193285, 0.0192165, 0.0193522, 0.019482, 0.0196386" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00431648;
      rise_capacitance : 0.00435719;
      rise_capacitance_range (0.003099, 0.00498035);
      fall_capacitance : 0.00427577;
      fall_capacitance_range (0.00304886, 0.00497606);
    }
  }
  cell (decap_4) {
    area : 9.6768;
    cell_footprint : "decap";
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 184.107;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (decap_8) {
    area : 19.3536;
    cell_footprint : "decap";
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 506.865;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (fill_1) {
    area : 2.4192;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (fill_2) {
    area : 4.8384;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (fill_4) {
    area : 9.6768;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (inv_x1) {
    area : 9.6768;
    cell_footprint : "inv";
    cell_leakage_power : 60.0938;
    leakage_power () {
      value : 40.6588;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 79.5287;
      when : "A";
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
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021948, 0.0860094, 0.129126, 0.200259, 0.319236, 0.517441, 0.847722", \
            "0.0406356, 0.125061, 0.170215, 0.242192, 0.361422, 0.559774, 0.890152", \
            "0.0508809, 0.156564, 0.206738, 0.282289, 0.403145, 0.601857, 0.932325", \
            "0.0640252, 0.205464, 0.266834, 0.353218, 0.482495, 0.685431, 1.01697", \
            "0.0800594, 0.275311, 0.356872, 0.465878, 0.618156, 0.84029, 1.183", \
            "0.0977413, 0.368101, 0.481587, 0.629597, 0.826928, 1.09635, 1.48151", \
            "0.113496, 0.484816, 0.643806, 0.851333, 1.12334, 1.48044, 1.96069" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141804, 0.101792, 0.164097, 0.2672, 0.439839, 0.72757, 1.20712", \
            "0.0289876, 0.111651, 0.169938, 0.269715, 0.440483, 0.727618, 1.20712", \
            "0.0404268, 0.128313, 0.184217, 0.279641, 0.445507, 0.729176, 1.20729", \
            "0.0587398, 0.162032, 0.218438, 0.31036, 0.468061, 0.741634, 1.21173", \
            "0.0875939, 0.221899, 0.284691, 0.379373, 0.532992, 0.792835, 1.24286", \
            "0.134328, 0.318775, 0.397867, 0.507378, 0.670356, 0.927506, 1.35642", \
            "0.21222, 0.469245, 0.577388, 0.720045, 0.915718, 1.19743, 1.63162" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201829, 0.0716742, 0.105973, 0.162575, 0.257265, 0.415025, 0.677922", \
            "0.0395725, 0.111757, 0.148673, 0.206497, 0.301514, 0.459347, 0.722294", \
            "0.0509876, 0.143299, 0.185467, 0.247554, 0.344937, 0.503426, 0.766385", \
            "0.066609, 0.19264, 0.245597, 0.318738, 0.4257, 0.590019, 0.854925", \
            "0.0873459, 0.264873, 0.336866, 0.431594, 0.561524, 0.746832, 1.02614", \
            "0.114396, 0.365216, 0.46726, 0.598608, 0.771185, 1.00278, 1.32673", \
            "0.148898, 0.499599, 0.645497, 0.833291, 1.07613, 1.39032, 1.80591" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109067, 0.075559, 0.121781, 0.19835, 0.32657, 0.540268, 0.896434", \
            "0.0244651, 0.0867872, 0.12922, 0.202076, 0.327786, 0.540452, 0.896437", \
            "0.0352953, 0.103345, 0.144523, 0.213908, 0.334724, 0.543144, 0.89695", \
            "0.0533606, 0.135619, 0.178161, 0.246126, 0.360941, 0.559669, 0.904112", \
            "0.0820626, 0.1922, 0.241138, 0.313482, 0.42767, 0.61724, 0.943644", \
            "0.128934, 0.284616, 0.348061, 0.434548, 0.559896, 0.752913, 1.06732", \
            "0.206905, 0.431866, 0.521187, 0.636529, 0.791944, 1.01075, 1.33928" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00189692, 0.00232441, 0.00237558, 0.00241161, 0.00243422, 0.00245023, 0.00245974", \
            "0.00182985, 0.00207252, 0.0021577, 0.00223938, 0.00231239, 0.00236582, 0.00240448", \
            "0.00198133, 0.00202174, 0.00208639, 0.00216123, 0.00223961, 0.00230733, 0.00236198", \
            "0.0024006, 0.00210533, 0.00210507, 0.00213417, 0.00218402, 0.00224416, 0.00230681", \
            "0.00340367, 0.00255915, 0.00242098, 0.00232451, 0.00227561, 0.00226879, 0.00229057", \
            "0.00563742, 0.00390838, 0.0035122, 0.00315172, 0.00285158, 0.00263289, 0.00249786", \
            "0.0103747, 0.00732607, 0.00647463, 0.00561728, 0.00479696, 0.00407505, 0.00349651" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0017718, 0.00222353, 0.00226668, 0.00229569, 0.00231378, 0.00232596, 0.00233315", \
            "0.00162539, 0.00196613, 0.00206195, 0.00214462, 0.00221187, 0.00225794, 0.00228999", \
            "0.00175323, 0.00188796, 0.00197481, 0.0020635, 0.00214278, 0.00220775, 0.00225524", \
            "0.00214961, 0.0019295, 0.00195796, 0.00201345, 0.00208288, 0.00214637, 0.00220769", \
            "0.00313282, 0.00232799, 0.00221843, 0.00215561, 0.00213914, 0.00215842, 0.00218995", \
            "0.00534221, 0.00360668, 0.00322833, 0.002901, 0.00264351, 0.00246884, 0.00236897", \
            "0.0100716, 0.00693573, 0.00607778, 0.00523634, 0.00445539, 0.00379213, 0.00327744" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00368838;
      rise_capacitance : 0.00372733;
      rise_capacitance_range (0.00310357, 0.00495217);
      fall_capacitance : 0.00364943;
      fall_capacitance_range (0.00305743, 0.00495017);
    }
  }
  cell (inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 120.187;
    leakage_power () {
      value : 81.3174;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 159.057;
      when : "A";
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
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185853, 0.0522565, 0.0739889, 0.109695, 0.169288, 0.268463, 0.433651", \
            "0.0340631, 0.0862971, 0.111865, 0.150174, 0.211019, 0.310595, 0.475937", \
            "0.0420576, 0.110343, 0.141238, 0.184862, 0.250013, 0.351951, 0.51799", \
            "0.0521797, 0.145378, 0.185967, 0.240567, 0.317089, 0.428662, 0.600497", \
            "0.0638272, 0.192599, 0.248693, 0.322414, 0.421082, 0.556095, 0.749166", \
            "0.075786, 0.252502, 0.330842, 0.433891, 0.569429, 0.747874, 0.988208", \
            "0.084405, 0.324429, 0.433053, 0.576835, 0.76713, 1.01537, 1.33931" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109237, 0.0537101, 0.0846583, 0.136135, 0.222448, 0.366313, 0.606089", \
            "0.0245272, 0.068029, 0.0960074, 0.143521, 0.226063, 0.367466, 0.606254", \
            "0.0347034, 0.0847158, 0.113014, 0.159004, 0.237773, 0.374202, 0.608819", \
            "0.05048, 0.114745, 0.146126, 0.193345, 0.270285, 0.40016, 0.624931", \
            "0.076768, 0.163944, 0.202873, 0.257442, 0.338879, 0.467623, 0.682094", \
            "0.119052, 0.240373, 0.29349, 0.364122, 0.461745, 0.602508, 0.819626", \
            "0.19228, 0.359622, 0.433867, 0.531889, 0.662005, 0.836498, 1.08228" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172939, 0.0447895, 0.0620943, 0.0904956, 0.137911, 0.216838, 0.348316", \
            "0.033712, 0.0792345, 0.100776, 0.132361, 0.181525, 0.261037, 0.392617", \
            "0.0429645, 0.103532, 0.130203, 0.16717, 0.221178, 0.303833, 0.436594", \
            "0.0555304, 0.139815, 0.17557, 0.223012, 0.288292, 0.38143, 0.521592", \
            "0.0719788, 0.190818, 0.241185, 0.306549, 0.392797, 0.508879, 0.671319", \
            "0.0935365, 0.259472, 0.331315, 0.424397, 0.545425, 0.702357, 0.910346", \
            "0.120446, 0.350041, 0.451595, 0.584205, 0.757351, 0.98001, 1.26668" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00846057, 0.0400206, 0.0628726, 0.10103, 0.165114, 0.271964, 0.450046", \
            "0.0208532, 0.0546717, 0.0753649, 0.110019, 0.170148, 0.273909, 0.450462", \
            "0.0305606, 0.070504, 0.0919769, 0.12607, 0.183509, 0.282681, 0.454488", \
            "0.0462394, 0.0989048, 0.123338, 0.159517, 0.216806, 0.311701, 0.474721", \
            "0.0718732, 0.145667, 0.176977, 0.220027, 0.282718, 0.379476, 0.536739", \
            "0.114566, 0.220476, 0.264141, 0.321395, 0.398804, 0.508244, 0.67259", \
            "0.187792, 0.338915, 0.402493, 0.483859, 0.589894, 0.729444, 0.921926" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00306007, 0.00386064, 0.00400693, 0.00412107, 0.00419566, 0.00425392, 0.0042897", \
            "0.00307643, 0.00334746, 0.0034956, 0.00366151, 0.00383376, 0.00397868, 0.0040992", \
            "0.00344189, 0.00335202, 0.0034226, 0.00353559, 0.00367824, 0.00382964, 0.00397249", \
            "0.00436851, 0.00373278, 0.003651, 0.00362387, 0.00365811, 0.0037424, 0.00385338", \
            "0.00649958, 0.00501964, 0.00467094, 0.00436496, 0.00413176, 0.00399437, 0.00394895", \
            "0.0111257, 0.00836507, 0.00756321, 0.00675374, 0.00598573, 0.00532667, 0.00482348", \
            "0.0207879, 0.0162931, 0.0147345, 0.0130458, 0.0112989, 0.00960224, 0.0080674" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00275182, 0.00365462, 0.00379006, 0.00388879, 0.00395186, 0.00399731, 0.00402551", \
            "0.00262737, 0.00305806, 0.00324868, 0.00344415, 0.00362189, 0.00376384, 0.00387057", \
            "0.00295384, 0.00299437, 0.00311537, 0.00327636, 0.0034548, 0.0036178, 0.00375878", \
            "0.00384277, 0.0032935, 0.00325901, 0.00328788, 0.00337781, 0.00350778, 0.00363787", \
            "0.00594258, 0.00448736, 0.00417204, 0.00391738, 0.00374916, 0.00367979, 0.00369192", \
            "0.0105632, 0.00771883, 0.00692637, 0.00615144, 0.0054392, 0.00486042, 0.0044452", \
            "0.0201917, 0.0155532, 0.013959, 0.0122402, 0.0105017, 0.00886711, 0.00743798" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00752026;
      rise_capacitance : 0.00759809;
      rise_capacitance_range (0.00600264, 0.00964987);
      fall_capacitance : 0.00744243;
      fall_capacitance_range (0.00590942, 0.00962585);
    }
  }
  cell (nand2_x1) {
    area : 14.5152;
    cell_footprint : "nand2";
    cell_leakage_power : 77.371;
    leakage_power () {
      value : 47.1808;
      when : "!A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 64.9354;
      when : "!A&B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 38.3106;
      when : "A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 159.057;
      when : "A&B";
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
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267929, 0.0903625, 0.133461, 0.204578, 0.323543, 0.521739, 0.852015", \
            "0.0490249, 0.129694, 0.174681, 0.246613, 0.365838, 0.56418, 0.894544", \
            "0.0618873, 0.161694, 0.211437, 0.286776, 0.407573, 0.606275, 0.93674", \
            "0.0787281, 0.211625, 0.272151, 0.358013, 0.48702, 0.689857, 1.02139", \
            "0.0991239, 0.283075, 0.363301, 0.471374, 0.623047, 0.844839, 1.18742", \
            "0.120915, 0.377721, 0.489479, 0.636172, 0.832495, 1.10128, 1.48605", \
            "0.138536, 0.495156, 0.652456, 0.858521, 1.12944, 1.48574, 1.96545" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192115, 0.107344, 0.169659, 0.272762, 0.4454, 0.733131, 1.21268", \
            "0.0348329, 0.116571, 0.175124, 0.275122, 0.446005, 0.733176, 1.21269", \
            "0.0480414, 0.132988, 0.189035, 0.284745, 0.450864, 0.734681, 1.21284", \
            "0.0698423, 0.167006, 0.223078, 0.315041, 0.473093, 0.746907, 1.2172", \
            "0.103576, 0.228258, 0.290052, 0.384122, 0.537819, 0.79775, 1.24809", \
            "0.157326, 0.328104, 0.405173, 0.513251, 0.675428, 0.932343, 1.36132", \
            "0.246122, 0.485355, 0.589956, 0.729712, 0.923027, 1.20323, 1.63673" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347146, 0.127736, 0.191296, 0.296196, 0.471683, 0.764054, 1.25127", \
            "0.0585239, 0.163766, 0.228115, 0.333322, 0.509012, 0.801541, 1.28887", \
            "0.0739263, 0.19631, 0.263696, 0.370374, 0.546379, 0.838937, 1.32631", \
            "0.0958905, 0.250119, 0.326639, 0.440732, 0.620783, 0.914391, 1.40171", \
            "0.126271, 0.331292, 0.426576, 0.560406, 0.757889, 1.06231, 1.55324", \
            "0.168333, 0.445846, 0.572489, 0.743823, 0.982518, 1.3256, 1.84392", \
            "0.226688, 0.602944, 0.775207, 1.00599, 1.31817, 1.74415, 2.34484" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248309, 0.145512, 0.229915, 0.369498, 0.603212, 0.992731, 1.64193", \
            "0.0383408, 0.150663, 0.232273, 0.370177, 0.603284, 0.992733, 1.64193", \
            "0.0510464, 0.163549, 0.241587, 0.375196, 0.605002, 0.992984, 1.64193", \
            "0.0717283, 0.194136, 0.269701, 0.396909, 0.617722, 0.997907, 1.64289", \
            "0.105397, 0.252621, 0.331646, 0.456647, 0.667053, 1.02974, 1.65707", \
            "0.158392, 0.351214, 0.443666, 0.578662, 0.79021, 1.13819, 1.73387", \
            "0.245908, 0.506935, 0.626766, 0.791207, 1.02815, 1.38717, 1.96624" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.002545, 0.00295806, 0.00300319, 0.00303408, 0.00305285, 0.00306616, 0.00307405", \
            "0.00233465, 0.00269418, 0.00279673, 0.0028881, 0.00296239, 0.00301261, 0.0030467", \
            "0.00242323, 0.00259961, 0.00269615, 0.0027948, 0.00288654, 0.00295784, 0.00301027", \
            "0.00275635, 0.0026171, 0.00265708, 0.00272514, 0.00280622, 0.00288564, 0.00295587", \
            "0.00362531, 0.00297918, 0.00288513, 0.00283701, 0.00283624, 0.00287102, 0.00292062", \
            "0.00563188, 0.00418551, 0.00383904, 0.00353442, 0.00329653, 0.00314203, 0.00306333", \
            "0.0100123, 0.00735083, 0.00656105, 0.00576879, 0.00502514, 0.00439155, 0.00390439" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0034348, 0.00379086, 0.00383094, 0.00385866, 0.00387645, 0.00388837, 0.00389608", \
            "0.00319787, 0.00353234, 0.00362575, 0.00370846, 0.00377438, 0.0038207, 0.00385266", \
            "0.00326976, 0.003445, 0.00353161, 0.0036212, 0.00370419, 0.00376967, 0.00381742", \
            "0.00357623, 0.00346138, 0.00349821, 0.00355856, 0.00363015, 0.00370466, 0.00376793", \
            "0.00440111, 0.0038031, 0.00371533, 0.0036691, 0.00366548, 0.00369163, 0.0037374", \
            "0.00636, 0.00495217, 0.00462403, 0.0043344, 0.00410719, 0.003958, 0.00387839", \
            "0.0106476, 0.00798551, 0.0072285, 0.0064717, 0.00575977, 0.00515246, 0.00468441" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318466, 0.0956268, 0.138863, 0.210111, 0.329192, 0.527484, 0.857835", \
            "0.0584083, 0.135573, 0.180361, 0.252255, 0.371511, 0.56989, 0.90029", \
            "0.0749686, 0.168609, 0.21771, 0.292701, 0.413373, 0.61206, 0.942528", \
            "0.0976307, 0.220617, 0.279823, 0.364761, 0.493223, 0.695822, 1.02727", \
            "0.126226, 0.295687, 0.373659, 0.479918, 0.630337, 0.851366, 1.19355", \
            "0.160355, 0.3963, 0.504393, 0.647997, 0.842012, 1.10918, 1.49294", \
            "0.19613, 0.523077, 0.674807, 0.876038, 1.14302, 1.4964, 1.97407" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236443, 0.112656, 0.175097, 0.278328, 0.451103, 0.738977, 1.21868", \
            "0.038115, 0.121269, 0.180244, 0.280563, 0.451678, 0.739019, 1.21868", \
            "0.0514631, 0.137159, 0.193738, 0.289892, 0.456403, 0.740484, 1.21883", \
            "0.073353, 0.170922, 0.227295, 0.319684, 0.478323, 0.752545, 1.22313", \
            "0.108065, 0.231617, 0.293669, 0.38842, 0.542372, 0.802974, 1.25378", \
            "0.161969, 0.33216, 0.40883, 0.517136, 0.679685, 0.937018, 1.36648", \
            "0.2452, 0.488435, 0.593587, 0.733513, 0.927007, 1.20758, 1.64143" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0426468, 0.135038, 0.198533, 0.303388, 0.478846, 0.771197, 1.2584", \
            "0.0684791, 0.168112, 0.232255, 0.337452, 0.513144, 0.805664, 1.29298", \
            "0.085798, 0.196908, 0.263109, 0.369425, 0.545517, 0.838199, 1.32563", \
            "0.110041, 0.246027, 0.318584, 0.430088, 0.609224, 0.903002, 1.39073", \
            "0.140787, 0.323474, 0.410329, 0.536152, 0.727705, 1.02948, 1.52045", \
            "0.179894, 0.436611, 0.550698, 0.70645, 0.928789, 1.25845, 1.76937", \
            "0.238459, 0.594872, 0.752695, 0.961632, 1.2447, 1.63789, 2.20892" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244191, 0.145511, 0.229916, 0.369498, 0.603212, 0.992731, 1.64193", \
            "0.0314015, 0.148315, 0.231213, 0.36988, 0.603255, 0.992733, 1.64193", \
            "0.0397526, 0.156105, 0.236779, 0.372876, 0.604292, 0.992887, 1.64193", \
            "0.0568597, 0.176505, 0.254917, 0.386597, 0.61222, 0.995975, 1.64255", \
            "0.0889914, 0.22026, 0.298653, 0.426897, 0.644392, 1.01629, 1.65158", \
            "0.145705, 0.302541, 0.386458, 0.517061, 0.730526, 1.08907, 1.70165", \
            "0.232679, 0.442411, 0.543537, 0.689158, 0.911847, 1.26817, 1.86096" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00412743, 0.00431394, 0.00434039, 0.00436324, 0.00438329, 0.00440491, 0.00442656", \
            "0.00390857, 0.00412359, 0.00418558, 0.00424466, 0.00429893, 0.00434121, 0.00437884", \
            "0.00396442, 0.00407009, 0.00412889, 0.00419082, 0.00425362, 0.00430754, 0.00435481", \
            "0.00427299, 0.00414302, 0.00415655, 0.00419033, 0.00423528, 0.00428505, 0.00433583", \
            "0.00509178, 0.00454852, 0.0044445, 0.0043744, 0.00434221, 0.00434087, 0.00435881", \
            "0.00699192, 0.00579299, 0.00545203, 0.00513845, 0.00487964, 0.00469356, 0.00457925", \
            "0.0110828, 0.00899975, 0.00824601, 0.00745518, 0.00669403, 0.00603172, 0.00550985" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00441766, 0.00468048, 0.00470967, 0.00472996, 0.00474304, 0.00475163, 0.0047572", \
            "0.00415476, 0.00447138, 0.0045466, 0.00461191, 0.00466359, 0.00469921, 0.00472395", \
            "0.00410931, 0.00437157, 0.00445314, 0.00453162, 0.00460177, 0.00465538, 0.00469437", \
            "0.00415315, 0.0042952, 0.00436427, 0.00444138, 0.00451713, 0.00458824, 0.00464552", \
            "0.00451561, 0.00437739, 0.00438971, 0.00442324, 0.00447459, 0.00453287, 0.00459338", \
            "0.00590224, 0.00502736, 0.00487473, 0.00475645, 0.00467842, 0.00464231, 0.0046392", \
            "0.0096512, 0.00735469, 0.0067818, 0.00625524, 0.00579658, 0.00542828, 0.00515819" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00357597;
      rise_capacitance : 0.00351213;
      rise_capacitance_range (0.00294336, 0.00496301);
      fall_capacitance : 0.00363982;
      fall_capacitance_range (0.00306364, 0.0049616);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00376941;
      rise_capacitance : 0.00395332;
      rise_capacitance_range (0.00314143, 0.00496175);
      fall_capacitance : 0.0035855;
      fall_capacitance_range (0.00305879, 0.00475322);
    }
  }
  cell (tap) {
    area : 4.8384;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (tbuf_c50f) {
    area : 31.4496;
    cell_footprint : "tbuf_c50f";
    cell_leakage_power : 678.172;
    leakage_power () {
      value : 575.406;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 780.938;
      when : "A";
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
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120088, 0.133466, 0.140718, 0.151659, 0.168964, 0.197011, 0.243204", \
            "0.155681, 0.169118, 0.176377, 0.187312, 0.204605, 0.232644, 0.278835", \
            "0.18266, 0.196251, 0.203527, 0.214469, 0.23176, 0.259814, 0.305993", \
            "0.223539, 0.237534, 0.244904, 0.255981, 0.273301, 0.301305, 0.347451", \
            "0.281193, 0.295902, 0.30362, 0.31482, 0.332062, 0.360161, 0.406227", \
            "0.35666, 0.37346, 0.381642, 0.393438, 0.410986, 0.439098, 0.48493", \
            "0.452969, 0.471928, 0.481338, 0.494253, 0.512719, 0.540699, 0.586649" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180267, 0.0286113, 0.0361477, 0.0491875, 0.0719953, 0.111159, 0.177377", \
            "0.0184225, 0.0288434, 0.0363227, 0.0493499, 0.0720687, 0.111213, 0.177405", \
            "0.0190367, 0.0294127, 0.036814, 0.0496174, 0.0722939, 0.111311, 0.177435", \
            "0.0206989, 0.0308845, 0.037785, 0.0502543, 0.0726648, 0.111505, 0.177516", \
            "0.0250622, 0.0328384, 0.0396293, 0.0518656, 0.0736684, 0.11201, 0.17777", \
            "0.0276573, 0.0375468, 0.044377, 0.054971, 0.0760915, 0.113549, 0.178591", \
            "0.0356144, 0.0455202, 0.0518177, 0.0625703, 0.0813571, 0.116866, 0.179848" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.113572, 0.126481, 0.1332, 0.142827, 0.157117, 0.179043, 0.214047", \
            "0.149582, 0.162493, 0.169208, 0.178837, 0.193133, 0.215065, 0.250077", \
            "0.176625, 0.189581, 0.196303, 0.205952, 0.220274, 0.242218, 0.277238", \
            "0.218473, 0.231562, 0.238357, 0.248045, 0.262409, 0.284391, 0.31943", \
            "0.279534, 0.292775, 0.299869, 0.309849, 0.32438, 0.346474, 0.381471", \
            "0.363895, 0.378198, 0.38554, 0.396135, 0.411077, 0.433479, 0.4686", \
            "0.476583, 0.493527, 0.501646, 0.513359, 0.529216, 0.552292, 0.587897" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182194, 0.0269452, 0.0325625, 0.0417326, 0.0571821, 0.0834545, 0.128293", \
            "0.0184293, 0.027099, 0.0327347, 0.0418897, 0.0572645, 0.0835033, 0.128337", \
            "0.0188859, 0.0273612, 0.0329959, 0.0421182, 0.0574292, 0.0836144, 0.128408", \
            "0.0212265, 0.0280967, 0.0338571, 0.0429105, 0.0578779, 0.0839423, 0.128521", \
            "0.0231288, 0.0299249, 0.0352953, 0.0442682, 0.0595997, 0.085101, 0.129161", \
            "0.0274397, 0.0338048, 0.0389318, 0.0474405, 0.0619291, 0.0870379, 0.130542", \
            "0.0341253, 0.0410312, 0.0466994, 0.0548226, 0.0674922, 0.0916111, 0.133206" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0458071, 0.0467899, 0.0473409, 0.0480589, 0.0487122, 0.0494823, 0.0500381", \
            "0.0452927, 0.0461795, 0.046689, 0.0473411, 0.0480819, 0.0487582, 0.0493572", \
            "0.045228, 0.046024, 0.0464974, 0.0471143, 0.047833, 0.0485476, 0.0491433", \
            "0.0454466, 0.0461191, 0.0465422, 0.0471048, 0.0477832, 0.0484854, 0.0491197", \
            "0.0463833, 0.0468301, 0.0471612, 0.0476374, 0.0482541, 0.0489385, 0.0496024", \
            "0.0489186, 0.0491025, 0.0492472, 0.0495328, 0.0500487, 0.050605, 0.0512989", \
            "0.0553608, 0.0543838, 0.0543755, 0.0548803, 0.0550908, 0.0555283, 0.0562385" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449973, 0.0462589, 0.0469628, 0.0477829, 0.0485136, 0.0491655, 0.0496148", \
            "0.0444028, 0.0455637, 0.0462256, 0.0470045, 0.0477798, 0.048401, 0.0488847", \
            "0.0442946, 0.0453551, 0.0459814, 0.0467347, 0.0475131, 0.0481896, 0.0486968", \
            "0.0445583, 0.0453688, 0.0459143, 0.0466197, 0.0473849, 0.048107, 0.0486701", \
            "0.0453643, 0.0459551, 0.0463994, 0.047021, 0.0477476, 0.0484963, 0.0491476", \
            "0.0476006, 0.0477472, 0.0480204, 0.0483624, 0.0489192, 0.0498887, 0.0504556", \
            "0.0544417, 0.0529821, 0.0533389, 0.0535489, 0.0539849, 0.0548996, 0.0554642" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00424861;
      rise_capacitance : 0.0042926;
      rise_capacitance_range (0.00309556, 0.00496747);
      fall_capacitance : 0.00420462;
      fall_capacitance_range (0.00304547, 0.0049699);
    }
  }
  cell (tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    dont_touch : true;
    cell_leakage_power : 16.4236;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (HI) {
      direction : "output";
      function : "1";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
  cell (tielo) {
    area : 7.2576;
    cell_footprint : "tielo";
    dont_touch : true;
    cell_leakage_power : 17.9123;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (LO) {
      direction : "output";
      function : "0";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
