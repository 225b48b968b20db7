library (budrift_ff) {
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
  operating_conditions (budrift_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : budrift_ff;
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
    cell_leakage_power : 196.447;
    leakage_power () {
      value : 209.163;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 183.73;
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
            "0.0396339, 0.0819559, 0.109432, 0.154628, 0.230148, 0.355916, 0.565473", \
            "0.0645205, 0.107658, 0.135214, 0.180487, 0.256055, 0.38185, 0.591424", \
            "0.0801889, 0.124477, 0.152018, 0.197318, 0.272904, 0.398699, 0.60826", \
            "0.10248, 0.149486, 0.176891, 0.22208, 0.297664, 0.423451, 0.633001", \
            "0.133239, 0.185969, 0.213401, 0.258404, 0.333778, 0.459498, 0.668999", \
            "0.175276, 0.237895, 0.266545, 0.31195, 0.387573, 0.513319, 0.722688", \
            "0.233037, 0.309912, 0.342691, 0.390305, 0.467854, 0.595758, 0.806613" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118331, 0.0673932, 0.107242, 0.173286, 0.283919, 0.468328, 0.775689", \
            "0.0148925, 0.0679595, 0.107566, 0.17346, 0.284, 0.468348, 0.775692", \
            "0.0181296, 0.0687219, 0.108007, 0.173808, 0.284228, 0.468479, 0.775737", \
            "0.0237997, 0.0704719, 0.108953, 0.174447, 0.284667, 0.468809, 0.775944", \
            "0.0317962, 0.0758523, 0.11172, 0.175849, 0.285612, 0.469497, 0.776399", \
            "0.0432753, 0.0865409, 0.120041, 0.18062, 0.288506, 0.471381, 0.77749", \
            "0.0612574, 0.108361, 0.137924, 0.194956, 0.299245, 0.480005, 0.783429" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422082, 0.0796618, 0.102779, 0.140677, 0.203932, 0.30923, 0.484648", \
            "0.0661587, 0.104976, 0.128251, 0.166249, 0.229544, 0.334853, 0.510268", \
            "0.0806583, 0.120877, 0.144215, 0.182281, 0.24564, 0.350983, 0.526386", \
            "0.100342, 0.143294, 0.166688, 0.204767, 0.268163, 0.373555, 0.548962", \
            "0.125705, 0.173874, 0.197574, 0.235579, 0.298878, 0.40418, 0.579619", \
            "0.155817, 0.212988, 0.23846, 0.277219, 0.340934, 0.446414, 0.621735", \
            "0.18982, 0.25972, 0.289375, 0.331225, 0.397176, 0.505072, 0.682349" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114205, 0.0551645, 0.0865516, 0.138865, 0.226676, 0.373098, 0.617162", \
            "0.0143664, 0.0561866, 0.0871813, 0.139206, 0.226841, 0.373146, 0.617174", \
            "0.0173129, 0.0573947, 0.0879854, 0.139799, 0.227247, 0.373394, 0.617266", \
            "0.0235203, 0.0598531, 0.0895055, 0.140692, 0.228032, 0.373988, 0.617677", \
            "0.0300733, 0.0657243, 0.0933228, 0.143014, 0.229142, 0.374887, 0.618446", \
            "0.0432094, 0.0774376, 0.102022, 0.149364, 0.233038, 0.37733, 0.619939", \
            "0.0602704, 0.0982829, 0.121282, 0.164368, 0.245625, 0.387458, 0.627405" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00810403, 0.00882093, 0.00889937, 0.00894725, 0.00897412, 0.00899017, 0.00899907", \
            "0.00801313, 0.00853589, 0.00866065, 0.0087572, 0.00882856, 0.00887315, 0.00890102", \
            "0.00838301, 0.00875493, 0.00888363, 0.00899642, 0.00908223, 0.00914251, 0.00918304", \
            "0.00942233, 0.00954979, 0.00966402, 0.00978078, 0.00988426, 0.00996062, 0.0100117", \
            "0.0118972, 0.0116481, 0.0117224, 0.0118171, 0.0119181, 0.0120099, 0.0120794", \
            "0.0173122, 0.0164663, 0.0164417, 0.0164812, 0.0165519, 0.0166352, 0.0167146", \
            "0.0286361, 0.0267747, 0.0266277, 0.0265784, 0.0265646, 0.026601, 0.0266615" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00901956, 0.0097868, 0.00986374, 0.00991244, 0.00993866, 0.009958, 0.00996918", \
            "0.00900154, 0.00961469, 0.00974134, 0.009833, 0.00990209, 0.00994189, 0.00996962", \
            "0.00941181, 0.00988198, 0.01002, 0.0101337, 0.0102157, 0.0102692, 0.0103067", \
            "0.0105109, 0.0107303, 0.010864, 0.0109893, 0.0110926, 0.0111659, 0.0112077", \
            "0.0130625, 0.0128744, 0.0129744, 0.0130893, 0.0131997, 0.0132907, 0.0133578", \
            "0.0185472, 0.0176411, 0.0176702, 0.0177664, 0.0178577, 0.0179513, 0.0180305", \
            "0.0299108, 0.0280888, 0.0279066, 0.0278868, 0.0279305, 0.0279995, 0.0280756" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00368264;
      rise_capacitance : 0.00369809;
      rise_capacitance_range (0.00261403, 0.00401773);
      fall_capacitance : 0.00366718;
      fall_capacitance_range (0.00257742, 0.00401485);
    }
  }
  cell (buf_x2) {
    area : 16.9344;
    cell_footprint : "buf";
    cell_leakage_power : 344.882;
    leakage_power () {
      value : 384.288;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 305.476;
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
            "0.0410514, 0.0645929, 0.078681, 0.101519, 0.139439, 0.202425, 0.307265", \
            "0.0675716, 0.092229, 0.106366, 0.129251, 0.167213, 0.230233, 0.335096", \
            "0.0845053, 0.110759, 0.124934, 0.147795, 0.18574, 0.248758, 0.353606", \
            "0.108723, 0.138104, 0.152551, 0.175311, 0.213124, 0.276104, 0.380893", \
            "0.142665, 0.17689, 0.192483, 0.215582, 0.253252, 0.315924, 0.420515", \
            "0.188773, 0.229788, 0.248096, 0.273079, 0.311367, 0.37409, 0.478734", \
            "0.251564, 0.300922, 0.323721, 0.353615, 0.394963, 0.459344, 0.565576" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112371, 0.0379701, 0.0575036, 0.0902781, 0.145494, 0.237666, 0.39133", \
            "0.014674, 0.0393447, 0.0583114, 0.0907023, 0.145705, 0.237769, 0.391366", \
            "0.0175241, 0.0412824, 0.0595183, 0.0913599, 0.146104, 0.23803, 0.391506", \
            "0.0228795, 0.0453256, 0.0621886, 0.0931604, 0.146974, 0.238542, 0.391934", \
            "0.0332111, 0.0539977, 0.0690299, 0.0977421, 0.148859, 0.239758, 0.392621", \
            "0.0443768, 0.0693541, 0.0819697, 0.107879, 0.155763, 0.243436, 0.394862", \
            "0.0644424, 0.0916469, 0.105812, 0.129017, 0.172333, 0.255503, 0.403732" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0451349, 0.0674867, 0.0797622, 0.0991665, 0.131057, 0.183863, 0.271667", \
            "0.0710445, 0.0946408, 0.107146, 0.126716, 0.158703, 0.211545, 0.299353", \
            "0.0872084, 0.1123, 0.125034, 0.144741, 0.176777, 0.229694, 0.317515", \
            "0.109314, 0.137279, 0.150525, 0.17045, 0.202585, 0.255446, 0.343273", \
            "0.138794, 0.170784, 0.185242, 0.205883, 0.238066, 0.290785, 0.378499", \
            "0.174614, 0.212989, 0.229743, 0.252625, 0.286048, 0.339275, 0.427066", \
            "0.217013, 0.26281, 0.283677, 0.311053, 0.348259, 0.403883, 0.493665" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115995, 0.033203, 0.0483646, 0.0739548, 0.117458, 0.190496, 0.312473", \
            "0.0146074, 0.034995, 0.0496527, 0.0747736, 0.117903, 0.190699, 0.312548", \
            "0.0180347, 0.0372903, 0.0513106, 0.0759609, 0.118648, 0.191185, 0.312822", \
            "0.0228808, 0.0416909, 0.0550047, 0.0783915, 0.120106, 0.192092, 0.313536", \
            "0.0310399, 0.0499611, 0.06205, 0.0839567, 0.123448, 0.193912, 0.314642", \
            "0.0445667, 0.0640138, 0.0748778, 0.0949401, 0.132027, 0.199241, 0.317724", \
            "0.0628549, 0.0860943, 0.0976948, 0.11589, 0.149743, 0.21345, 0.328646" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143819, 0.0154193, 0.0156642, 0.0158473, 0.0159596, 0.0160369, 0.016081", \
            "0.0143668, 0.0148954, 0.0151364, 0.0153742, 0.0155765, 0.0157251, 0.0158295", \
            "0.0149708, 0.0151722, 0.0153704, 0.0155958, 0.0158142, 0.0159914, 0.0161196", \
            "0.0165688, 0.0162881, 0.0164058, 0.0165783, 0.0167814, 0.0169767, 0.0171336", \
            "0.0203715, 0.0192693, 0.0192554, 0.0193188, 0.0194491, 0.0196166, 0.0197836", \
            "0.0285128, 0.0263435, 0.0259074, 0.0258131, 0.0258151, 0.0258896, 0.0260145", \
            "0.0454632, 0.04108, 0.04034, 0.0399228, 0.0396701, 0.0394941, 0.0394638" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143794, 0.0155683, 0.0158209, 0.0160085, 0.0161103, 0.0161983, 0.0162471", \
            "0.0145269, 0.0151643, 0.0154367, 0.0156904, 0.0158946, 0.016036, 0.0161391", \
            "0.0152189, 0.0154986, 0.0157392, 0.0159937, 0.0162245, 0.0164026, 0.0165186", \
            "0.016986, 0.016682, 0.0168541, 0.0170724, 0.017303, 0.0175073, 0.0176651", \
            "0.0209791, 0.0197421, 0.0197664, 0.0198925, 0.0200778, 0.0202753, 0.0204536", \
            "0.0293603, 0.0266243, 0.0265601, 0.0264064, 0.0264958, 0.0266133, 0.02677", \
            "0.0463255, 0.0416306, 0.041123, 0.0405336, 0.0403771, 0.0403352, 0.0403837" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00475327;
      rise_capacitance : 0.00478141;
      rise_capacitance_range (0.003394, 0.00527226);
      fall_capacitance : 0.00472512;
      fall_capacitance_range (0.00333812, 0.00525797);
    }
  }
  cell (decap_4) {
    area : 9.6768;
    cell_footprint : "decap";
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 752.012;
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
    cell_leakage_power : 2032.49;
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
    cell_leakage_power : 114.961;
    leakage_power () {
      value : 75.5548;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 154.367;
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
            "0.0156596, 0.0576156, 0.0850109, 0.130174, 0.205683, 0.33145, 0.541007", \
            "0.0277141, 0.0905453, 0.121432, 0.168609, 0.244886, 0.370846, 0.580492", \
            "0.0337131, 0.113902, 0.150273, 0.202514, 0.282323, 0.409799, 0.619731", \
            "0.0411533, 0.147569, 0.194076, 0.257531, 0.348264, 0.483847, 0.697682", \
            "0.0495546, 0.192569, 0.254887, 0.338043, 0.451344, 0.609768, 0.84222", \
            "0.0565637, 0.249487, 0.334085, 0.446638, 0.597596, 0.80027, 1.07941", \
            "0.0585871, 0.317681, 0.43252, 0.585547, 0.790896, 1.06397, 1.42827" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105002, 0.0653973, 0.105171, 0.171211, 0.281863, 0.466283, 0.773651", \
            "0.0232832, 0.079004, 0.115131, 0.177, 0.284255, 0.466852, 0.773685", \
            "0.0323673, 0.0958934, 0.131783, 0.191175, 0.293893, 0.471558, 0.775055", \
            "0.0478836, 0.126374, 0.165404, 0.225279, 0.324103, 0.493376, 0.786703", \
            "0.0720691, 0.175742, 0.223218, 0.290315, 0.392776, 0.557495, 0.836202", \
            "0.112543, 0.252826, 0.314726, 0.399277, 0.518123, 0.693543, 0.969387", \
            "0.1849, 0.374689, 0.457953, 0.569719, 0.722055, 0.932761, 1.23619" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150648, 0.0507513, 0.0736784, 0.11147, 0.174663, 0.279925, 0.455323", \
            "0.0285419, 0.0846181, 0.11139, 0.151629, 0.215861, 0.321359, 0.496816", \
            "0.0361129, 0.108711, 0.140841, 0.186298, 0.254587, 0.362114, 0.538039", \
            "0.0465791, 0.144487, 0.186234, 0.242529, 0.321837, 0.438416, 0.619397", \
            "0.0606377, 0.194677, 0.25151, 0.326548, 0.427539, 0.56681, 0.767796", \
            "0.0791186, 0.262891, 0.341538, 0.444648, 0.581402, 0.762912, 1.00961", \
            "0.104188, 0.354174, 0.462728, 0.605656, 0.794897, 1.04343, 1.37112" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00860498, 0.0520196, 0.0835024, 0.135903, 0.223766, 0.370214, 0.614293", \
            "0.0205478, 0.0659259, 0.0944013, 0.142829, 0.226994, 0.371165, 0.614407", \
            "0.0295958, 0.0820313, 0.110827, 0.157629, 0.23794, 0.377202, 0.616536", \
            "0.0444035, 0.110725, 0.142736, 0.190743, 0.269028, 0.40149, 0.631011", \
            "0.0695387, 0.15807, 0.197273, 0.252594, 0.335397, 0.466169, 0.684813", \
            "0.110415, 0.234072, 0.285842, 0.35613, 0.454104, 0.596619, 0.8171", \
            "0.182918, 0.356306, 0.428073, 0.522203, 0.649183, 0.823225, 1.07104" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00224653, 0.00279158, 0.00287563, 0.00293735, 0.00297568, 0.00300464, 0.00302247", \
            "0.0026183, 0.00256688, 0.00263614, 0.00271948, 0.00280857, 0.00288042, 0.0029376", \
            "0.00329301, 0.00275608, 0.00272649, 0.00273925, 0.00278241, 0.00284049, 0.00289847", \
            "0.00483506, 0.00352999, 0.00328782, 0.00310572, 0.00299281, 0.00294036, 0.00293244", \
            "0.00816752, 0.00571772, 0.00508878, 0.00449847, 0.00399214, 0.00360783, 0.00334618", \
            "0.0151052, 0.0110851, 0.00981432, 0.00848794, 0.00718242, 0.00600624, 0.00504091", \
            "0.0293663, 0.0233311, 0.0210857, 0.0185472, 0.0158226, 0.0130889, 0.0105374" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00201279, 0.00262764, 0.00270616, 0.0027614, 0.00279591, 0.00282023, 0.0028347", \
            "0.00223856, 0.00233835, 0.00243888, 0.00254099, 0.00263544, 0.00270749, 0.00276037", \
            "0.00285082, 0.00244484, 0.00246387, 0.00251869, 0.00258935, 0.00265933, 0.00272152", \
            "0.00432791, 0.00306706, 0.00288637, 0.00277227, 0.00272255, 0.00271706, 0.00273181", \
            "0.00760033, 0.00499748, 0.0044183, 0.0039134, 0.00351149, 0.00322962, 0.00305177", \
            "0.0144958, 0.00999321, 0.00868726, 0.00740445, 0.00622044, 0.00521452, 0.0044285", \
            "0.0286975, 0.0218184, 0.0193424, 0.0166461, 0.0139184, 0.011351, 0.0090846" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00408958;
      rise_capacitance : 0.00412325;
      rise_capacitance_range (0.0033137, 0.00522821);
      fall_capacitance : 0.0040559;
      fall_capacitance_range (0.00326396, 0.00522626);
    }
  }
  cell (inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 229.922;
    leakage_power () {
      value : 151.11;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 308.734;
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
            "0.0132825, 0.0361139, 0.0500211, 0.0727241, 0.110568, 0.173517, 0.278338", \
            "0.0229154, 0.0626451, 0.0812756, 0.107968, 0.148436, 0.212551, 0.317687", \
            "0.0275615, 0.0791264, 0.102568, 0.134684, 0.180574, 0.248965, 0.356308", \
            "0.0330928, 0.101666, 0.132705, 0.174389, 0.231387, 0.311093, 0.427886", \
            "0.0384444, 0.130587, 0.172553, 0.228641, 0.304118, 0.405727, 0.545775", \
            "0.0421357, 0.165692, 0.222346, 0.298449, 0.400831, 0.537334, 0.719686", \
            "0.0399127, 0.204386, 0.281035, 0.3841, 0.523282, 0.709066, 0.956037" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00846309, 0.0351139, 0.0545991, 0.0873714, 0.142611, 0.234814, 0.388498", \
            "0.0199975, 0.0512407, 0.0692579, 0.0988765, 0.149943, 0.238284, 0.389545", \
            "0.0278507, 0.0663065, 0.0858592, 0.115852, 0.165325, 0.249732, 0.395945", \
            "0.041114, 0.0909753, 0.114626, 0.148304, 0.199581, 0.281939, 0.421248", \
            "0.0641222, 0.130207, 0.160972, 0.202998, 0.262326, 0.350171, 0.488011", \
            "0.102501, 0.192271, 0.232963, 0.288753, 0.364538, 0.469668, 0.621368", \
            "0.171677, 0.291974, 0.34795, 0.422924, 0.524101, 0.660987, 0.848218" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129366, 0.0326726, 0.0443741, 0.0633859, 0.0950521, 0.147732, 0.235462", \
            "0.0240982, 0.059999, 0.0764823, 0.0997586, 0.134485, 0.188689, 0.276871", \
            "0.0302582, 0.0775777, 0.0986133, 0.127114, 0.167283, 0.226149, 0.317117", \
            "0.0385166, 0.102731, 0.131009, 0.168604, 0.219381, 0.289479, 0.390528", \
            "0.0501332, 0.13743, 0.176202, 0.227624, 0.296, 0.387002, 0.510795", \
            "0.0651274, 0.18408, 0.237528, 0.308476, 0.402774, 0.527031, 0.691015", \
            "0.0858479, 0.245609, 0.319169, 0.417067, 0.547737, 0.719753, 0.945498" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00693187, 0.0281487, 0.0434956, 0.0694029, 0.113204, 0.186408, 0.308447", \
            "0.0177775, 0.0436861, 0.0581801, 0.0816596, 0.121662, 0.190865, 0.310035", \
            "0.0257108, 0.0578739, 0.0739154, 0.0980573, 0.137298, 0.203459, 0.317849", \
            "0.0395324, 0.0815639, 0.101041, 0.128862, 0.17038, 0.2358, 0.345108", \
            "0.0614954, 0.120285, 0.145647, 0.180681, 0.229552, 0.301088, 0.411447", \
            "0.100117, 0.182429, 0.217549, 0.264205, 0.327362, 0.41431, 0.538214", \
            "0.170551, 0.28323, 0.33308, 0.397935, 0.483851, 0.59838, 0.753482" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00371063, 0.00461736, 0.00484057, 0.00502474, 0.00514538, 0.00524826, 0.00531237", \
            "0.00468767, 0.00438381, 0.00443792, 0.00455345, 0.00471166, 0.00487915, 0.00503738", \
            "0.00614445, 0.00508303, 0.0049077, 0.00480998, 0.00480084, 0.00486316, 0.00496538", \
            "0.00936637, 0.0071962, 0.00662383, 0.00609995, 0.00567751, 0.00539387, 0.00524375", \
            "0.0161976, 0.012495, 0.0112813, 0.0100124, 0.00877199, 0.00767487, 0.00680667", \
            "0.0302996, 0.0246452, 0.0224682, 0.0199879, 0.0173212, 0.0146483, 0.0121692", \
            "0.0590002, 0.0510243, 0.0475855, 0.0433431, 0.0383961, 0.0330083, 0.0274855" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00318851, 0.00427671, 0.00450259, 0.00467866, 0.00479502, 0.00488293, 0.00493859", \
            "0.00390113, 0.0038118, 0.00394286, 0.00412748, 0.00433387, 0.00452354, 0.0046845", \
            "0.00525674, 0.00432703, 0.00423918, 0.00423903, 0.00432133, 0.0044525, 0.0045892", \
            "0.00838026, 0.00615138, 0.00565125, 0.00523907, 0.00495125, 0.0048004, 0.0047598", \
            "0.0151294, 0.0110489, 0.0098184, 0.00861693, 0.00752425, 0.00662755, 0.00597019", \
            "0.029119, 0.0227172, 0.0203596, 0.0177426, 0.0150954, 0.0126148, 0.0104492", \
            "0.0578007, 0.0486677, 0.0447664, 0.0400355, 0.034683, 0.0291565, 0.0238491" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00836038;
      rise_capacitance : 0.00842173;
      rise_capacitance_range (0.00642847, 0.0101784);
      fall_capacitance : 0.00829902;
      fall_capacitance_range (0.0063291, 0.0101793);
    }
  }
  cell (nand2_x1) {
    area : 14.5152;
    cell_footprint : "nand2";
    cell_leakage_power : 179.902;
    leakage_power () {
      value : 139.409;
      when : "!A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 197.732;
      when : "!A&B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 73.7324;
      when : "A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 308.733;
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
            "0.0190767, 0.0604102, 0.0877952, 0.132946, 0.208444, 0.334203, 0.543755", \
            "0.0338555, 0.0937101, 0.124381, 0.17146, 0.24771, 0.373661, 0.5833", \
            "0.041296, 0.117486, 0.153472, 0.205473, 0.285168, 0.412608, 0.622543", \
            "0.0502025, 0.151711, 0.197661, 0.260728, 0.351207, 0.486673, 0.700476", \
            "0.0589731, 0.196882, 0.258687, 0.341379, 0.454385, 0.612611, 0.844962", \
            "0.0636649, 0.252127, 0.336584, 0.449117, 0.600062, 0.802751, 1.0819", \
            "0.0559375, 0.312897, 0.428847, 0.583243, 0.789886, 1.06405, 1.42921" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135266, 0.0688364, 0.108643, 0.174693, 0.285345, 0.469765, 0.777133", \
            "0.0279412, 0.0819363, 0.118182, 0.180238, 0.287637, 0.470314, 0.777166", \
            "0.0388588, 0.09891, 0.13473, 0.194214, 0.297077, 0.474927, 0.778506", \
            "0.0563885, 0.130078, 0.168639, 0.228209, 0.327107, 0.49651, 0.789998", \
            "0.0849819, 0.181577, 0.227965, 0.294262, 0.395991, 0.560535, 0.839326", \
            "0.132347, 0.263635, 0.32363, 0.40596, 0.523138, 0.69736, 0.97268", \
            "0.212274, 0.394756, 0.475644, 0.58421, 0.7331, 0.940532, 1.24171" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254677, 0.0898106, 0.133443, 0.205389, 0.325692, 0.526082, 0.859988", \
            "0.0434982, 0.122249, 0.167435, 0.240009, 0.360508, 0.561029, 0.895037", \
            "0.0545376, 0.148849, 0.198141, 0.273586, 0.395283, 0.595965, 0.929975", \
            "0.0708352, 0.190128, 0.24864, 0.333204, 0.461872, 0.665844, 1.00045", \
            "0.0946264, 0.249754, 0.324136, 0.427446, 0.575761, 0.796058, 1.1397", \
            "0.129318, 0.334135, 0.43104, 0.564225, 0.749632, 1.01041, 1.39061", \
            "0.182154, 0.454225, 0.581962, 0.756555, 0.997712, 1.3294, 1.79061" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181617, 0.101945, 0.16107, 0.258878, 0.422646, 0.69559, 1.1505", \
            "0.0312047, 0.110245, 0.165944, 0.260936, 0.423148, 0.695623, 1.1505", \
            "0.0416075, 0.124773, 0.178422, 0.269556, 0.4274, 0.69689, 1.15062", \
            "0.058723, 0.15398, 0.208365, 0.296554, 0.447315, 0.707692, 1.15432", \
            "0.0871421, 0.204054, 0.264863, 0.356806, 0.504649, 0.753145, 1.1817", \
            "0.133034, 0.284106, 0.3582, 0.464605, 0.623433, 0.871812, 1.28271", \
            "0.21306, 0.413241, 0.507133, 0.638842, 0.827504, 1.10282, 1.5238" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00303703, 0.00361724, 0.00369421, 0.00374839, 0.00378105, 0.00380538, 0.00381958", \
            "0.00314042, 0.00331933, 0.00343042, 0.00354035, 0.00364214, 0.00371445, 0.00376831", \
            "0.00367263, 0.00340492, 0.00344006, 0.00350819, 0.00359013, 0.00366657, 0.00373066", \
            "0.00499362, 0.00400385, 0.00384375, 0.00374654, 0.0037103, 0.00371392, 0.00374057", \
            "0.00796254, 0.00589344, 0.00535919, 0.00487926, 0.00449292, 0.00422208, 0.00405143", \
            "0.0142679, 0.0107259, 0.00956168, 0.00836316, 0.00721735, 0.00622416, 0.00544072", \
            "0.0273052, 0.0219495, 0.0198427, 0.0174501, 0.0149071, 0.0124164, 0.0101629" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00393556, 0.00446174, 0.0045358, 0.00458899, 0.0046242, 0.00464791, 0.00466281", \
            "0.00395716, 0.00414361, 0.00424803, 0.00435642, 0.00445532, 0.00453114, 0.004586", \
            "0.0044191, 0.00420383, 0.00424053, 0.00430688, 0.00439075, 0.00447307, 0.00454078", \
            "0.00562622, 0.00471726, 0.0045787, 0.00449781, 0.00447204, 0.00448707, 0.00452915", \
            "0.00845228, 0.00639124, 0.00590564, 0.00547577, 0.00513555, 0.00490279, 0.00476368", \
            "0.0145883, 0.0107796, 0.00966909, 0.00855925, 0.00751711, 0.00662786, 0.00594078", \
            "0.0275054, 0.0213099, 0.0191122, 0.0167638, 0.0143718, 0.0120816, 0.0100439" \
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
            "0.0226497, 0.0637638, 0.0912154, 0.13643, 0.211983, 0.337788, 0.547373", \
            "0.0414948, 0.0979105, 0.128232, 0.175132, 0.251324, 0.377265, 0.586903", \
            "0.0518839, 0.122758, 0.158023, 0.209543, 0.288961, 0.416296, 0.626195", \
            "0.0651063, 0.158902, 0.203604, 0.265712, 0.355527, 0.490618, 0.704242", \
            "0.0808528, 0.207336, 0.267133, 0.348156, 0.459893, 0.617249, 0.849078", \
            "0.097757, 0.268391, 0.349569, 0.459277, 0.607889, 0.808904, 1.08693", \
            "0.110327, 0.340822, 0.451091, 0.600276, 0.802602, 1.07349, 1.43631" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165547, 0.0726108, 0.11251, 0.178643, 0.289377, 0.473879, 0.781328", \
            "0.0308251, 0.0851623, 0.121705, 0.184011, 0.291598, 0.474414, 0.78136", \
            "0.0421396, 0.102045, 0.137973, 0.197724, 0.300895, 0.47895, 0.782686", \
            "0.0603855, 0.133233, 0.1716, 0.231477, 0.330666, 0.500359, 0.794102", \
            "0.089286, 0.184826, 0.230822, 0.297397, 0.399295, 0.564068, 0.843175", \
            "0.134073, 0.266164, 0.326427, 0.408725, 0.526258, 0.700733, 0.976297", \
            "0.207885, 0.393125, 0.475116, 0.584972, 0.735037, 0.943255, 1.24484" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030734, 0.0944926, 0.138069, 0.209974, 0.330249, 0.53062, 0.864515", \
            "0.0490687, 0.121644, 0.16632, 0.238784, 0.359334, 0.55989, 0.893914", \
            "0.0597, 0.143799, 0.191178, 0.265578, 0.387056, 0.587898, 0.92205", \
            "0.0736413, 0.179513, 0.233417, 0.313983, 0.440178, 0.643428, 0.978318", \
            "0.0929569, 0.233102, 0.299493, 0.393783, 0.533521, 0.747787, 1.08902", \
            "0.123148, 0.310251, 0.396849, 0.515513, 0.683039, 0.925663, 1.29159", \
            "0.16744, 0.420368, 0.536456, 0.69289, 0.907273, 1.20443, 1.62817" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173917, 0.101934, 0.161069, 0.258878, 0.422646, 0.69559, 1.1505", \
            "0.025258, 0.106611, 0.163812, 0.260033, 0.422937, 0.695615, 1.1505", \
            "0.0337616, 0.115816, 0.17146, 0.265194, 0.425449, 0.696362, 1.15058", \
            "0.0505738, 0.136719, 0.191488, 0.282506, 0.437707, 0.702888, 1.15281", \
            "0.0814013, 0.177377, 0.234172, 0.324552, 0.475739, 0.731641, 1.16959", \
            "0.127779, 0.248397, 0.311948, 0.408181, 0.561439, 0.812304, 1.23487", \
            "0.202898, 0.364445, 0.443295, 0.555635, 0.723627, 0.983545, 1.40274" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00501058, 0.00527858, 0.0053209, 0.00535527, 0.00538121, 0.00540786, 0.00543218", \
            "0.00503363, 0.00509871, 0.00515565, 0.00521548, 0.00527901, 0.00532789, 0.00537262", \
            "0.00551316, 0.00523092, 0.0052238, 0.00524231, 0.00527678, 0.00531707, 0.00536024", \
            "0.00679062, 0.00589003, 0.00570431, 0.00556667, 0.00548168, 0.00543595, 0.00542403", \
            "0.00969604, 0.00786379, 0.00731416, 0.00680057, 0.00636781, 0.00604264, 0.00581836", \
            "0.0158963, 0.0128606, 0.011703, 0.0104617, 0.00924975, 0.00818424, 0.00732932", \
            "0.0286407, 0.0242977, 0.0223353, 0.0199584, 0.017313, 0.0146751, 0.0122798" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00522555, 0.00563513, 0.00569074, 0.00573073, 0.00575654, 0.00577478, 0.00578599", \
            "0.00496674, 0.00531143, 0.00541805, 0.00551972, 0.0056081, 0.00567356, 0.00571977", \
            "0.00508194, 0.00523934, 0.00532687, 0.00542334, 0.0055206, 0.00560496, 0.00567042", \
            "0.00576211, 0.00543218, 0.00542649, 0.00545231, 0.00550182, 0.00556203, 0.005628", \
            "0.00810063, 0.00657045, 0.00628762, 0.00606181, 0.0059007, 0.00580403, 0.00575623", \
            "0.0139226, 0.0103802, 0.00942297, 0.00853814, 0.00776192, 0.00713186, 0.00665798", \
            "0.0263912, 0.0203896, 0.0182483, 0.016005, 0.0138239, 0.0118451, 0.0101548" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00395865;
      rise_capacitance : 0.00386457;
      rise_capacitance_range (0.00318205, 0.00523927);
      fall_capacitance : 0.00405274;
      fall_capacitance_range (0.00326963, 0.00523923);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00416206;
      rise_capacitance : 0.00433603;
      rise_capacitance_range (0.00349837, 0.00524376);
      fall_capacitance : 0.00398809;
      fall_capacitance_range (0.0032763, 0.00504986);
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
    cell_leakage_power : 1337.84;
    leakage_power () {
      value : 1070.94;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1604.74;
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
            "0.0813544, 0.090329, 0.0951634, 0.102352, 0.113535, 0.131456, 0.160828", \
            "0.110321, 0.119376, 0.124232, 0.131422, 0.142604, 0.160514, 0.189885", \
            "0.12987, 0.139081, 0.143997, 0.151204, 0.162389, 0.180323, 0.209706", \
            "0.157986, 0.167441, 0.172457, 0.179777, 0.190992, 0.208932, 0.238228", \
            "0.195279, 0.205834, 0.211157, 0.218698, 0.229992, 0.247934, 0.277269", \
            "0.243284, 0.255329, 0.260996, 0.269151, 0.280719, 0.298978, 0.328312", \
            "0.301853, 0.315154, 0.321899, 0.330886, 0.343807, 0.362097, 0.391373" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123736, 0.0194441, 0.0242852, 0.0325613, 0.0470146, 0.0719161, 0.11421", \
            "0.012881, 0.0199283, 0.0246447, 0.0328102, 0.0471625, 0.0719888, 0.114257", \
            "0.0136248, 0.0204254, 0.0252751, 0.0333128, 0.047371, 0.07218, 0.114294", \
            "0.0151311, 0.0216635, 0.0261723, 0.034119, 0.0478931, 0.0726427, 0.114514", \
            "0.0184499, 0.0238149, 0.0286818, 0.0354812, 0.0502955, 0.0732357, 0.115069", \
            "0.0235408, 0.0276743, 0.03157, 0.0392129, 0.0517883, 0.0751905, 0.115449", \
            "0.0304761, 0.0333265, 0.0376271, 0.0449655, 0.0565024, 0.0782405, 0.117682" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0787093, 0.0873581, 0.0918959, 0.0984079, 0.108071, 0.122874, 0.146467", \
            "0.108212, 0.116886, 0.121432, 0.127951, 0.137629, 0.152441, 0.176044", \
            "0.128554, 0.137298, 0.141847, 0.148402, 0.158111, 0.172938, 0.196552", \
            "0.158694, 0.167758, 0.172353, 0.179019, 0.188837, 0.203743, 0.227345", \
            "0.201822, 0.211136, 0.215985, 0.222836, 0.232875, 0.248141, 0.271808", \
            "0.260626, 0.271351, 0.276617, 0.283703, 0.294169, 0.309823, 0.333688", \
            "0.340562, 0.352657, 0.358637, 0.366918, 0.378122, 0.394244, 0.418542" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122637, 0.0182931, 0.0221585, 0.0284756, 0.0391356, 0.0572841, 0.0882817", \
            "0.0125853, 0.0185433, 0.0223858, 0.0286843, 0.0392983, 0.0573688, 0.0883284", \
            "0.0135135, 0.0189251, 0.0227695, 0.0290585, 0.0395083, 0.0575574, 0.0884478", \
            "0.0141665, 0.0200259, 0.0234335, 0.029704, 0.0401114, 0.0579179, 0.0887847", \
            "0.0164229, 0.021688, 0.0255737, 0.0313937, 0.041561, 0.0592557, 0.0893064", \
            "0.0227117, 0.0254313, 0.0289686, 0.0347811, 0.0440037, 0.0613916, 0.0909633", \
            "0.0278101, 0.0315474, 0.0358517, 0.0410318, 0.0490373, 0.0649517, 0.0935427" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0580797, 0.0587556, 0.0594104, 0.0602807, 0.0609706, 0.0619687, 0.0626602", \
            "0.0578082, 0.0583126, 0.0588189, 0.0595419, 0.0604226, 0.0613081, 0.0620423", \
            "0.0584379, 0.0587174, 0.0591527, 0.0597961, 0.0606161, 0.0614829, 0.0622645", \
            "0.0605004, 0.0601895, 0.060479, 0.060985, 0.0617084, 0.0625394, 0.0633413", \
            "0.0643852, 0.064157, 0.0640347, 0.0642738, 0.0648118, 0.0655504, 0.0663325", \
            "0.0741331, 0.0723638, 0.0720893, 0.0720668, 0.072304, 0.0729635, 0.0734541", \
            "0.0935105, 0.0898598, 0.0895557, 0.0891894, 0.0883561, 0.0887583, 0.089752" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0568278, 0.0577221, 0.0585195, 0.0594753, 0.0604272, 0.0612957, 0.0619249", \
            "0.056434, 0.057122, 0.0578062, 0.0586992, 0.0596741, 0.0605541, 0.0612222", \
            "0.0569642, 0.0573838, 0.0579913, 0.0588204, 0.059775, 0.0606759, 0.0614055", \
            "0.0588746, 0.0588243, 0.0592497, 0.0599383, 0.0607892, 0.0616786, 0.0624545", \
            "0.0632727, 0.0625435, 0.0627498, 0.0631896, 0.0638533, 0.0646765, 0.0654252", \
            "0.071918, 0.0706063, 0.0704904, 0.0694915, 0.0699341, 0.0703203, 0.0710871", \
            "0.0903042, 0.0875502, 0.0867357, 0.0865049, 0.0865935, 0.086971, 0.0880744" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00468107;
      rise_capacitance : 0.00471406;
      rise_capacitance_range (0.0033787, 0.00524649);
      fall_capacitance : 0.00464808;
      fall_capacitance_range (0.00332386, 0.00524664);
    }
  }
  cell (tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    dont_touch : true;
    cell_leakage_power : 46.4485;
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
    cell_leakage_power : 71.9506;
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
