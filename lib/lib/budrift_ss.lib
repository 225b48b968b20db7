library (budrift_ss) {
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
  operating_conditions (budrift_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : budrift_ss;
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
    cell_leakage_power : 527.047;
    leakage_power () {
      value : 564.298;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 489.795;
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
            "0.086099, 0.188841, 0.256513, 0.36801, 0.554447, 0.865029, 1.38258", \
            "0.124869, 0.227819, 0.295643, 0.407264, 0.593787, 0.904422, 1.42201", \
            "0.154766, 0.258427, 0.32629, 0.437956, 0.624514, 0.935168, 1.45277", \
            "0.201131, 0.306786, 0.374676, 0.486365, 0.672919, 0.983556, 1.50114", \
            "0.268106, 0.379355, 0.44702, 0.558604, 0.745123, 1.05571, 1.57317", \
            "0.359912, 0.484117, 0.55138, 0.662526, 0.848712, 1.1591, 1.67641", \
            "0.482013, 0.632251, 0.70043, 0.810834, 0.996363, 1.30622, 1.82311" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273182, 0.16259, 0.258822, 0.418124, 0.68492, 1.12962, 1.87079", \
            "0.0291805, 0.162771, 0.258887, 0.418146, 0.684924, 1.12962, 1.87079", \
            "0.0324076, 0.163271, 0.259196, 0.418299, 0.684974, 1.12963, 1.8708", \
            "0.0392749, 0.164665, 0.260032, 0.418858, 0.685328, 1.12977, 1.87083", \
            "0.0514954, 0.16806, 0.262075, 0.42018, 0.686292, 1.13033, 1.8711", \
            "0.0715022, 0.177081, 0.26678, 0.422908, 0.688174, 1.13176, 1.872", \
            "0.101921, 0.198968, 0.280039, 0.429844, 0.692281, 1.13474, 1.87411" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0924688, 0.184158, 0.241896, 0.336787, 0.495303, 0.759269, 1.19907", \
            "0.130472, 0.222951, 0.280824, 0.375799, 0.534367, 0.798366, 1.23818", \
            "0.15953, 0.253349, 0.311357, 0.406396, 0.564983, 0.829001, 1.26882", \
            "0.203777, 0.300424, 0.35859, 0.45378, 0.612463, 0.876426, 1.3162", \
            "0.265868, 0.368408, 0.426684, 0.521911, 0.68067, 0.944683, 1.38436", \
            "0.346416, 0.461085, 0.519676, 0.614613, 0.773146, 1.0371, 1.47676", \
            "0.444009, 0.58154, 0.642265, 0.737265, 0.895239, 1.1587, 1.59804" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271028, 0.133755, 0.210011, 0.336797, 0.549395, 0.903814, 1.49455", \
            "0.0289408, 0.134133, 0.210171, 0.336845, 0.549402, 0.903817, 1.49455", \
            "0.0317868, 0.135067, 0.210729, 0.337154, 0.54952, 0.903843, 1.49456", \
            "0.0381949, 0.137433, 0.212249, 0.338161, 0.550118, 0.904121, 1.49463", \
            "0.0496305, 0.142501, 0.215456, 0.340256, 0.551704, 0.905181, 1.4952", \
            "0.0691966, 0.153479, 0.222056, 0.344169, 0.554408, 0.907425, 1.49686", \
            "0.0985937, 0.176978, 0.238733, 0.353917, 0.559944, 0.911281, 1.49996" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00537683, 0.00581595, 0.00584964, 0.00587154, 0.00586014, 0.00587263, 0.00587381", \
            "0.00512764, 0.00553277, 0.00559117, 0.00563037, 0.00565435, 0.00566718, 0.00567318", \
            "0.0050629, 0.00543795, 0.00550756, 0.00555973, 0.00559526, 0.00561661, 0.00562814", \
            "0.00507059, 0.00539453, 0.00547316, 0.00553779, 0.00558551, 0.00561885, 0.00563978", \
            "0.00524959, 0.00549474, 0.00557427, 0.00564915, 0.00571142, 0.00575652, 0.00578844", \
            "0.00577859, 0.00592084, 0.00599121, 0.00606605, 0.00613724, 0.00619665, 0.00624073", \
            "0.00710275, 0.00705116, 0.0071024, 0.00716595, 0.00723604, 0.00730217, 0.00735782" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0060003, 0.00645885, 0.00649444, 0.00652265, 0.0064976, 0.00651925, 0.00652049", \
            "0.00577593, 0.00622206, 0.00627529, 0.0063113, 0.00633432, 0.00634698, 0.00635398", \
            "0.00571653, 0.00614252, 0.00620949, 0.00625735, 0.00629015, 0.00630941, 0.00632079", \
            "0.00572399, 0.00610294, 0.0061847, 0.0062478, 0.0062894, 0.00631994, 0.00633905", \
            "0.00589499, 0.00618899, 0.00627779, 0.00635533, 0.00641599, 0.00645576, 0.00648376", \
            "0.00640248, 0.00657853, 0.00666306, 0.00674696, 0.00682019, 0.00687664, 0.00691684", \
            "0.00771204, 0.00765844, 0.00771531, 0.00779206, 0.00787, 0.00793751, 0.00798999" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00302856;
      rise_capacitance : 0.00304727;
      rise_capacitance_range (0.00218917, 0.00361468);
      fall_capacitance : 0.00300985;
      fall_capacitance_range (0.00216451, 0.00361406);
    }
  }
  cell (buf_x2) {
    area : 16.9344;
    cell_footprint : "buf";
    cell_leakage_power : 912.488;
    leakage_power () {
      value : 1083.69;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 741.288;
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
            "0.0881185, 0.143921, 0.178362, 0.234526, 0.328014, 0.483469, 0.742344", \
            "0.127791, 0.183822, 0.218321, 0.274584, 0.368176, 0.523709, 0.782635", \
            "0.158763, 0.215951, 0.250453, 0.306727, 0.400331, 0.555878, 0.814816", \
            "0.206831, 0.267222, 0.30176, 0.357937, 0.451512, 0.607036, 0.865915", \
            "0.276572, 0.344282, 0.379007, 0.435045, 0.52839, 0.683754, 0.942503", \
            "0.371823, 0.453778, 0.490253, 0.546247, 0.63903, 0.793951, 1.05235", \
            "0.497943, 0.602295, 0.644672, 0.703443, 0.795864, 0.949818, 1.20745" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252967, 0.0904408, 0.137987, 0.217351, 0.350647, 0.572951, 0.943515", \
            "0.0273709, 0.0909796, 0.138242, 0.21744, 0.350672, 0.572957, 0.943518", \
            "0.0308355, 0.0921823, 0.138931, 0.217813, 0.35086, 0.573035, 0.943538", \
            "0.0383577, 0.0953864, 0.140858, 0.218945, 0.351523, 0.573412, 0.94372", \
            "0.0524109, 0.103527, 0.146161, 0.221711, 0.353246, 0.574592, 0.944416", \
            "0.0734503, 0.121583, 0.158365, 0.229269, 0.35705, 0.576905, 0.946174", \
            "0.103985, 0.156214, 0.187072, 0.24852, 0.36766, 0.582384, 0.949769" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0984635, 0.152252, 0.182459, 0.230721, 0.310462, 0.442739, 0.662821", \
            "0.137684, 0.191937, 0.222296, 0.270677, 0.350497, 0.482822, 0.702928", \
            "0.168605, 0.224198, 0.254768, 0.30328, 0.383164, 0.515524, 0.735628", \
            "0.216353, 0.275088, 0.306058, 0.354797, 0.434834, 0.567213, 0.787277", \
            "0.284265, 0.3495, 0.381392, 0.430481, 0.51052, 0.642929, 0.862975", \
            "0.373911, 0.451191, 0.485324, 0.535509, 0.615513, 0.74759, 0.967427", \
            "0.485961, 0.582184, 0.621589, 0.675414, 0.75655, 0.888135, 1.10726" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273163, 0.0796166, 0.116626, 0.178978, 0.28465, 0.461632, 0.75693", \
            "0.0291013, 0.0803807, 0.117073, 0.179203, 0.28473, 0.461651, 0.756933", \
            "0.0323583, 0.0821486, 0.118299, 0.179933, 0.285118, 0.461801, 0.756978", \
            "0.0391015, 0.086367, 0.121506, 0.181982, 0.28639, 0.462515, 0.757352", \
            "0.0523362, 0.0958423, 0.128355, 0.186794, 0.289324, 0.464436, 0.758635", \
            "0.0733393, 0.113661, 0.142698, 0.196629, 0.295487, 0.468116, 0.761258", \
            "0.103983, 0.147047, 0.172193, 0.21911, 0.309679, 0.476415, 0.766284" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00935984, 0.0100696, 0.0101963, 0.0102858, 0.0103101, 0.0103486, 0.0103646", \
            "0.00905607, 0.00963295, 0.00978091, 0.00990588, 0.00999756, 0.0100539, 0.0100876", \
            "0.00897642, 0.0094729, 0.00962434, 0.00976133, 0.00987296, 0.00995119, 0.0100017", \
            "0.00900531, 0.00938733, 0.00953022, 0.00967561, 0.00980568, 0.00990452, 0.0099775", \
            "0.00929748, 0.00951967, 0.00964008, 0.00977721, 0.00991693, 0.01004, 0.0101341", \
            "0.0101572, 0.0101436, 0.0102229, 0.0103346, 0.0104647, 0.0105956, 0.010712", \
            "0.0122476, 0.0118249, 0.0118266, 0.0118926, 0.011987, 0.0121032, 0.0122227" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00932361, 0.0101088, 0.0102386, 0.0103339, 0.0103518, 0.010401, 0.0104211", \
            "0.00905737, 0.00972485, 0.00987788, 0.0100028, 0.0100937, 0.010147, 0.0101821", \
            "0.00899378, 0.00957553, 0.00974337, 0.00988474, 0.00999357, 0.0100677, 0.0101157", \
            "0.0090366, 0.00948422, 0.00965103, 0.00981086, 0.00994522, 0.0100373, 0.0101076", \
            "0.00934115, 0.00959062, 0.00973711, 0.00989715, 0.0100494, 0.0101757, 0.0102668", \
            "0.0102123, 0.0101828, 0.0102542, 0.0103986, 0.0105508, 0.0106933, 0.0108108", \
            "0.0122678, 0.0117862, 0.0117731, 0.0118681, 0.0119837, 0.0121209, 0.0122498" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00389257;
      rise_capacitance : 0.00392976;
      rise_capacitance_range (0.00286634, 0.00472321);
      fall_capacitance : 0.00385539;
      fall_capacitance_range (0.00282694, 0.00472046);
    }
  }
  cell (decap_4) {
    area : 9.6768;
    cell_footprint : "decap";
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 41.9637;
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
    cell_leakage_power : 118.064;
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
    cell_leakage_power : 304.164;
    leakage_power () {
      value : 132.957;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 475.371;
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
            "0.0306888, 0.12964, 0.197108, 0.308503, 0.494893, 0.805454, 1.323", \
            "0.0567549, 0.172908, 0.241283, 0.352994, 0.539582, 0.850288, 1.36792", \
            "0.0726837, 0.211662, 0.283629, 0.397056, 0.584039, 0.89486, 1.41258", \
            "0.0943045, 0.276076, 0.358819, 0.480755, 0.672351, 0.984407, 1.50225", \
            "0.12133, 0.374166, 0.479445, 0.624344, 0.835657, 1.15974, 1.68174", \
            "0.152789, 0.512786, 0.65772, 0.847588, 1.10663, 1.47436, 2.02658", \
            "0.186136, 0.696267, 0.904016, 1.1701, 1.51798, 1.98198, 2.62736" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202474, 0.157525, 0.253879, 0.413235, 0.680062, 1.12478, 1.86596", \
            "0.0357458, 0.163326, 0.256455, 0.413945, 0.680124, 1.12478, 1.86597", \
            "0.0497391, 0.177699, 0.266635, 0.419301, 0.681885, 1.125, 1.86597", \
            "0.0729364, 0.212259, 0.29795, 0.442875, 0.695351, 1.13007, 1.86687", \
            "0.109999, 0.280044, 0.368124, 0.509352, 0.748902, 1.16368, 1.8814", \
            "0.168497, 0.397751, 0.499296, 0.64923, 0.886892, 1.28213, 1.96299", \
            "0.262929, 0.589471, 0.722028, 0.901325, 1.16195, 1.56345, 2.21885" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285827, 0.112856, 0.170164, 0.264799, 0.423161, 0.687034, 1.12678", \
            "0.0547324, 0.157007, 0.21546, 0.310442, 0.468929, 0.732894, 1.17271", \
            "0.0713324, 0.195726, 0.258232, 0.355417, 0.514508, 0.778492, 1.21832", \
            "0.0950016, 0.259804, 0.333164, 0.439621, 0.604349, 0.870175, 1.31006", \
            "0.126585, 0.358316, 0.453288, 0.582468, 0.768033, 1.04804, 1.49362", \
            "0.167727, 0.501167, 0.633422, 0.805323, 1.03738, 1.36218, 1.84191", \
            "0.219973, 0.698628, 0.88999, 1.13352, 1.44964, 1.86713, 2.44034" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162289, 0.125368, 0.202167, 0.329181, 0.541856, 0.896314, 1.48708", \
            "0.0308575, 0.132262, 0.205568, 0.33029, 0.542016, 0.896316, 1.48708", \
            "0.0440383, 0.147468, 0.217154, 0.337008, 0.544599, 0.896795, 1.48708", \
            "0.0664074, 0.181849, 0.249711, 0.363245, 0.561028, 0.903836, 1.48874", \
            "0.103462, 0.24718, 0.318786, 0.431408, 0.619389, 0.943681, 1.50811", \
            "0.161482, 0.360438, 0.445147, 0.568055, 0.758499, 1.06991, 1.60202", \
            "0.255994, 0.547181, 0.659949, 0.810694, 1.02568, 1.34993, 1.86894" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00161772, 0.00190625, 0.00193273, 0.0019505, 0.00196134, 0.00196841, 0.00197087", \
            "0.00146209, 0.00173778, 0.00180013, 0.00185414, 0.00189664, 0.00192555, 0.00194362", \
            "0.00147881, 0.00166653, 0.0017309, 0.00179313, 0.00184846, 0.0018907, 0.00192027", \
            "0.00159456, 0.00162427, 0.00167155, 0.00172726, 0.00178462, 0.00183878, 0.00188258", \
            "0.00192855, 0.00169411, 0.00169027, 0.00170845, 0.0017445, 0.00178927, 0.00183711", \
            "0.00274243, 0.00206081, 0.0019491, 0.00186811, 0.00182297, 0.00181188, 0.00182567", \
            "0.0045717, 0.00315019, 0.00283403, 0.00254567, 0.00230274, 0.00212181, 0.00200527" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00154763, 0.00184126, 0.00186403, 0.00187898, 0.00188836, 0.00189447, 0.00189867", \
            "0.00134208, 0.00167607, 0.00174179, 0.00179436, 0.00183311, 0.00185906, 0.00187638", \
            "0.00134989, 0.00159517, 0.00166915, 0.00173484, 0.00178941, 0.00182929, 0.0018565", \
            "0.001467, 0.00153831, 0.00159965, 0.00166679, 0.00172837, 0.00178319, 0.00182394", \
            "0.0018165, 0.00160167, 0.00160903, 0.0016401, 0.0016877, 0.00173712, 0.0017859", \
            "0.00266273, 0.00198989, 0.00187981, 0.00180457, 0.00176804, 0.00176558, 0.00178473", \
            "0.00453247, 0.00315865, 0.00283163, 0.00253358, 0.00228471, 0.00210269, 0.00198739" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00333536;
      rise_capacitance : 0.0033673;
      rise_capacitance_range (0.00281705, 0.00470235);
      fall_capacitance : 0.00330342;
      fall_capacitance_range (0.00277613, 0.00469938);
    }
  }
  cell (inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 608.192;
    leakage_power () {
      value : 265.657;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 950.727;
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
            "0.0256723, 0.076728, 0.110664, 0.166515, 0.259818, 0.41517, 0.673988", \
            "0.0480808, 0.116843, 0.153302, 0.210453, 0.304236, 0.459803, 0.718775", \
            "0.0609311, 0.148587, 0.190206, 0.251619, 0.347866, 0.504237, 0.763329", \
            "0.0776809, 0.197762, 0.250176, 0.322748, 0.428817, 0.591324, 0.852678", \
            "0.0980535, 0.268219, 0.339842, 0.434366, 0.563904, 0.7481, 1.02469", \
            "0.120688, 0.362279, 0.464514, 0.596469, 0.769753, 1.00163, 1.32454", \
            "0.14225, 0.479854, 0.626687, 0.816526, 1.06214, 1.37922, 1.7969" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148483, 0.0826147, 0.130733, 0.210409, 0.343823, 0.566179, 0.936774", \
            "0.029697, 0.093612, 0.138042, 0.214125, 0.345073, 0.566377, 0.936777", \
            "0.0421547, 0.110637, 0.153632, 0.226152, 0.352202, 0.569217, 0.937348", \
            "0.0629813, 0.144186, 0.18843, 0.259228, 0.379167, 0.586434, 0.944994", \
            "0.0955744, 0.203809, 0.254209, 0.329109, 0.448024, 0.645895, 0.986266", \
            "0.147511, 0.300923, 0.366276, 0.455298, 0.585434, 0.786261, 1.11416", \
            "0.233638, 0.453606, 0.546124, 0.665914, 0.827085, 1.05423, 1.39603" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241274, 0.0678907, 0.096709, 0.144144, 0.223406, 0.355395, 0.575302", \
            "0.0467729, 0.108335, 0.140074, 0.189135, 0.268991, 0.401127, 0.621136", \
            "0.06055, 0.139917, 0.176844, 0.230515, 0.313364, 0.446619, 0.666731", \
            "0.0796102, 0.189325, 0.236581, 0.30126, 0.394421, 0.534903, 0.758081", \
            "0.104795, 0.261891, 0.327173, 0.412715, 0.528749, 0.691475, 0.931826", \
            "0.137026, 0.36282, 0.45689, 0.577552, 0.735013, 0.943614, 1.23043", \
            "0.17779, 0.49753, 0.634179, 0.809463, 1.03488, 1.32376, 1.7011" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119408, 0.0657126, 0.104027, 0.167523, 0.27386, 0.451089, 0.746471", \
            "0.0258181, 0.0775259, 0.112443, 0.17222, 0.275659, 0.451468, 0.746474", \
            "0.0376714, 0.0943679, 0.128483, 0.185433, 0.284251, 0.455369, 0.747485", \
            "0.0576373, 0.126648, 0.16267, 0.219161, 0.3134, 0.475584, 0.757579", \
            "0.0900407, 0.183894, 0.225848, 0.287401, 0.382794, 0.538741, 0.804862", \
            "0.142207, 0.278172, 0.333821, 0.408651, 0.516116, 0.678417, 0.938164", \
            "0.228474, 0.429423, 0.509905, 0.612539, 0.748592, 0.937378, 1.2155" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00257334, 0.00317762, 0.00326054, 0.00332085, 0.00335945, 0.00338638, 0.00340242", \
            "0.00236266, 0.00277058, 0.00290268, 0.00303049, 0.00314933, 0.0032378, 0.003304", \
            "0.00243852, 0.00265673, 0.00276805, 0.00289289, 0.00302013, 0.00313397, 0.00322669", \
            "0.00272344, 0.00265594, 0.00270662, 0.00278852, 0.00289395, 0.00300597, 0.0031169", \
            "0.00346802, 0.00296218, 0.00289465, 0.00286684, 0.00288416, 0.00294249, 0.0030237", \
            "0.00519951, 0.0039953, 0.00371657, 0.00347091, 0.00327873, 0.0031573, 0.00310763", \
            "0.00902946, 0.00670242, 0.00605294, 0.00540432, 0.00479077, 0.00425979, 0.00384635" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00238119, 0.00303147, 0.00310731, 0.0031602, 0.00319434, 0.00321752, 0.00323258", \
            "0.00208054, 0.00259459, 0.00274833, 0.00288647, 0.00300469, 0.00308969, 0.00315027", \
            "0.0021456, 0.00244799, 0.00258845, 0.00273746, 0.00287538, 0.00299338, 0.00308223", \
            "0.00243861, 0.0024207, 0.0024974, 0.00260823, 0.00273995, 0.00286631, 0.00298207", \
            "0.00321313, 0.00273182, 0.00267718, 0.0026697, 0.00271258, 0.00279563, 0.00289505", \
            "0.00499565, 0.00383442, 0.00354991, 0.00330514, 0.00312103, 0.00301576, 0.00298582", \
            "0.00889413, 0.0067063, 0.00605068, 0.00538434, 0.00474908, 0.0042037, 0.00378528" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00675613;
      rise_capacitance : 0.00682179;
      rise_capacitance_range (0.00542431, 0.00912431);
      fall_capacitance : 0.00669047;
      fall_capacitance_range (0.00533415, 0.0091165);
    }
  }
  cell (nand2_x1) {
    area : 14.5152;
    cell_footprint : "nand2";
    cell_leakage_power : 313.128;
    leakage_power () {
      value : 44.0326;
      when : "!A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 137.12;
      when : "!A&B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 120.619;
      when : "A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 950.741;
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
            "0.0379617, 0.136438, 0.203882, 0.315258, 0.501634, 0.812182, 1.32967", \
            "0.0677817, 0.179966, 0.248258, 0.359952, 0.546522, 0.857206, 1.37479", \
            "0.0871909, 0.219142, 0.290739, 0.404044, 0.591009, 0.901818, 1.41949", \
            "0.114327, 0.284684, 0.366516, 0.487962, 0.679366, 0.991386, 1.50922", \
            "0.149262, 0.384936, 0.488539, 0.632316, 0.842974, 1.16677, 1.68871", \
            "0.190616, 0.527157, 0.669307, 0.857174, 1.11488, 1.48181, 2.03363", \
            "0.234256, 0.715267, 0.919107, 1.18223, 1.52791, 1.99044, 2.63491" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286732, 0.166385, 0.262738, 0.422093, 0.68892, 1.13363, 1.87482", \
            "0.0440613, 0.171626, 0.26507, 0.422737, 0.688973, 1.13363, 1.87482", \
            "0.059317, 0.185477, 0.274794, 0.427816, 0.690658, 1.13384, 1.87482", \
            "0.0859408, 0.219871, 0.305499, 0.450847, 0.703755, 1.13877, 1.8757", \
            "0.129302, 0.28796, 0.375846, 0.516924, 0.756702, 1.17195, 1.89005", \
            "0.197244, 0.408134, 0.508044, 0.657126, 0.894381, 1.28983, 1.97109", \
            "0.305727, 0.605506, 0.734413, 0.911329, 1.17039, 1.57115, 2.2265" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0528432, 0.2065, 0.311992, 0.486212, 0.777752, 1.26354, 2.0731", \
            "0.0819867, 0.243699, 0.349611, 0.524172, 0.815986, 1.30197, 2.11166", \
            "0.103261, 0.280369, 0.387517, 0.562359, 0.854255, 1.34033, 2.15011", \
            "0.134665, 0.346455, 0.460346, 0.638803, 0.931633, 1.41767, 2.22747", \
            "0.178506, 0.453257, 0.586057, 0.780981, 1.08403, 1.5734, 2.38318", \
            "0.237858, 0.611758, 0.78158, 1.01662, 1.35745, 1.87344, 2.69429", \
            "0.317743, 0.834131, 1.06484, 1.37324, 1.79664, 2.39431, 3.27971" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406665, 0.240516, 0.379687, 0.60984, 0.995204, 1.63747, 2.70791", \
            "0.0527294, 0.242438, 0.380229, 0.609896, 0.995207, 1.63747, 2.70791", \
            "0.0671644, 0.251081, 0.38479, 0.611447, 0.995422, 1.63748, 2.70791", \
            "0.0929893, 0.278839, 0.405841, 0.623724, 1.00015, 1.63838, 2.70792", \
            "0.135654, 0.34207, 0.466118, 0.672899, 1.03163, 1.65235, 2.71142", \
            "0.203053, 0.459897, 0.592034, 0.798473, 1.14136, 1.72962, 2.75073", \
            "0.310752, 0.657533, 0.816848, 1.04553, 1.3969, 1.96635, 2.9326" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00213104, 0.00238209, 0.00240427, 0.00241892, 0.00242755, 0.00242972, 0.00239962", \
            "0.00189984, 0.00223224, 0.00229886, 0.00235261, 0.00239202, 0.00241537, 0.00240436", \
            "0.00187594, 0.0021424, 0.00222132, 0.00229122, 0.00234808, 0.00238707, 0.00239186", \
            "0.00194396, 0.00206455, 0.00213523, 0.00221037, 0.00227977, 0.00233803, 0.00237795", \
            "0.00221337, 0.00208659, 0.00210958, 0.00215556, 0.00221606, 0.00227705, 0.00233242", \
            "0.00291985, 0.00239137, 0.00230771, 0.00225788, 0.00224579, 0.00226526, 0.00230113", \
            "0.0045796, 0.00338596, 0.00310212, 0.00284809, 0.00264375, 0.00250368, 0.00242622" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00294926, 0.00316662, 0.00318768, 0.003202, 0.00321117, 0.00321444, 0.00318751", \
            "0.00270533, 0.00300534, 0.00306777, 0.00311846, 0.00315633, 0.00318013, 0.00317075", \
            "0.00268069, 0.00292114, 0.0029935, 0.00305892, 0.00311239, 0.00315064, 0.00315585", \
            "0.00275334, 0.00285693, 0.00291854, 0.00298551, 0.00305084, 0.00310585, 0.00314512", \
            "0.0030357, 0.00290059, 0.00291485, 0.00295049, 0.00299979, 0.00305591, 0.00310699", \
            "0.00376887, 0.00324598, 0.00315299, 0.0030909, 0.00306484, 0.00306999, 0.0030958", \
            "0.00546012, 0.00432119, 0.00402943, 0.00375936, 0.00353354, 0.00337045, 0.00327134" \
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
            "0.0451902, 0.144596, 0.212317, 0.323954, 0.510559, 0.821299, 1.33894", \
            "0.0790905, 0.188424, 0.25676, 0.368593, 0.555314, 0.866132, 1.38383", \
            "0.102647, 0.228448, 0.299646, 0.412861, 0.599886, 0.910791, 1.42855", \
            "0.136879, 0.296064, 0.376669, 0.497386, 0.688502, 1.00048, 1.51836", \
            "0.183071, 0.400371, 0.501455, 0.643452, 0.853003, 1.17626, 1.69802", \
            "0.240343, 0.549511, 0.687323, 0.871833, 1.12711, 1.4925, 2.0435", \
            "0.306441, 0.748665, 0.945577, 1.2031, 1.54445, 2.00389, 2.64635" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354373, 0.1741, 0.270659, 0.430246, 0.69733, 1.14232, 1.8838", \
            "0.04879, 0.178833, 0.272796, 0.430835, 0.697378, 1.14232, 1.8838", \
            "0.0632994, 0.191934, 0.28203, 0.435697, 0.698983, 1.14252, 1.8838", \
            "0.08969, 0.225394, 0.311958, 0.458055, 0.711732, 1.14731, 1.88465", \
            "0.133338, 0.292808, 0.381308, 0.523181, 0.763913, 1.18007, 1.89881", \
            "0.202371, 0.412461, 0.512805, 0.662439, 0.900774, 1.29706, 1.9793", \
            "0.30854, 0.610059, 0.738891, 0.916272, 1.17603, 1.57753, 2.23377" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0654788, 0.218291, 0.323702, 0.497867, 0.789372, 1.27513, 2.08468", \
            "0.0979499, 0.255682, 0.361506, 0.535997, 0.827748, 1.31368, 2.12334", \
            "0.122095, 0.289545, 0.39634, 0.571208, 0.863164, 1.34925, 2.15902", \
            "0.158967, 0.350929, 0.4625, 0.640185, 0.933214, 1.41963, 2.22964", \
            "0.210082, 0.453851, 0.579297, 0.769038, 1.06995, 1.55964, 2.37046", \
            "0.274548, 0.613706, 0.769092, 0.989596, 1.31874, 1.82875, 2.64927", \
            "0.357089, 0.84589, 1.0571, 1.33971, 1.73425, 2.30629, 3.17573" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0405809, 0.240516, 0.379687, 0.60984, 0.995204, 1.63747, 2.70791", \
            "0.046122, 0.241498, 0.379971, 0.609869, 0.995206, 1.63747, 2.70791", \
            "0.0543462, 0.246466, 0.382618, 0.610786, 0.99534, 1.63747, 2.70792", \
            "0.0718659, 0.263907, 0.395724, 0.618403, 0.998305, 1.63805, 2.70792", \
            "0.107033, 0.307566, 0.436062, 0.650695, 1.01874, 1.64712, 2.71023", \
            "0.172595, 0.398202, 0.528301, 0.738728, 1.09321, 1.69854, 2.73622", \
            "0.28503, 0.56653, 0.709444, 0.927112, 1.27837, 1.86337, 2.85947" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00340274, 0.00350751, 0.00352218, 0.00353632, 0.00355053, 0.00356445, 0.00355042", \
            "0.00319339, 0.00338339, 0.00342489, 0.0034628, 0.00349645, 0.00352216, 0.00352196", \
            "0.00315625, 0.00332355, 0.00337431, 0.00342212, 0.00346602, 0.00350189, 0.00351285", \
            "0.00322549, 0.00330298, 0.00334731, 0.00339547, 0.00344213, 0.00348626, 0.00352265", \
            "0.00348223, 0.00337727, 0.00338389, 0.00340665, 0.00344089, 0.00347887, 0.00351774", \
            "0.00414702, 0.00372126, 0.00363497, 0.00357297, 0.00354032, 0.00353419, 0.00354556", \
            "0.0056777, 0.00474153, 0.00447124, 0.00421788, 0.00400389, 0.003845, 0.00374292" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00367457, 0.00382663, 0.00384168, 0.00385208, 0.00385873, 0.00386061, 0.00383235", \
            "0.00346272, 0.00370461, 0.00375147, 0.0037894, 0.00381781, 0.00383452, 0.0038211", \
            "0.00340345, 0.00363231, 0.00369037, 0.00374156, 0.00378325, 0.00381202, 0.00381006", \
            "0.00337269, 0.00355433, 0.00361429, 0.00367375, 0.00372932, 0.00377398, 0.0038049", \
            "0.00342556, 0.00350825, 0.00355419, 0.00360864, 0.00366548, 0.00372081, 0.00376768", \
            "0.00375086, 0.00361005, 0.00360647, 0.00361934, 0.00364857, 0.00368826, 0.00373234", \
            "0.00493129, 0.00421713, 0.00407466, 0.00395676, 0.00387035, 0.00381943, 0.00379971" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00323905;
      rise_capacitance : 0.00318637;
      rise_capacitance_range (0.00271565, 0.00470861);
      fall_capacitance : 0.00329172;
      fall_capacitance_range (0.00280157, 0.00470937);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00342247;
      rise_capacitance : 0.00359518;
      rise_capacitance_range (0.00287682, 0.00469917);
      fall_capacitance : 0.00324976;
      fall_capacitance_range (0.0028262, 0.00449002);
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
    cell_leakage_power : 3441.62;
    leakage_power () {
      value : 2582.98;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 4300.26;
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
            "0.182923, 0.20368, 0.214944, 0.231993, 0.259053, 0.303014, 0.37551", \
            "0.223553, 0.244329, 0.255595, 0.272631, 0.299685, 0.343639, 0.416129", \
            "0.257686, 0.278565, 0.289844, 0.306889, 0.333934, 0.377887, 0.450389", \
            "0.312594, 0.333808, 0.345192, 0.362225, 0.389267, 0.433195, 0.50569", \
            "0.394126, 0.416322, 0.427867, 0.445294, 0.472196, 0.516054, 0.588523", \
            "0.507756, 0.531435, 0.543609, 0.561127, 0.588449, 0.632114, 0.704453", \
            "0.654465, 0.681767, 0.695369, 0.714146, 0.741878, 0.785818, 0.857885" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0280262, 0.0442471, 0.0559303, 0.0761707, 0.111571, 0.172294, 0.274862", \
            "0.0281744, 0.0443597, 0.0560387, 0.0762639, 0.111617, 0.172322, 0.274874", \
            "0.0288409, 0.0447334, 0.0563329, 0.0765004, 0.111772, 0.172368, 0.274911", \
            "0.0305882, 0.0457249, 0.0572898, 0.0770339, 0.112044, 0.172539, 0.274986", \
            "0.0342067, 0.0482225, 0.0597115, 0.07853, 0.113094, 0.172976, 0.275119", \
            "0.0386838, 0.0532919, 0.0635103, 0.0828401, 0.114993, 0.173821, 0.275722", \
            "0.0491481, 0.0626751, 0.0721652, 0.0892672, 0.119726, 0.176954, 0.276611" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.174376, 0.19469, 0.205339, 0.220718, 0.243791, 0.279615, 0.337329", \
            "0.215464, 0.235765, 0.246404, 0.261777, 0.284848, 0.320677, 0.378398", \
            "0.249518, 0.269837, 0.280486, 0.29587, 0.318951, 0.354791, 0.412518", \
            "0.304654, 0.325089, 0.335809, 0.351236, 0.374368, 0.410225, 0.467978", \
            "0.388427, 0.409355, 0.420278, 0.435837, 0.45909, 0.495021, 0.55276", \
            "0.508966, 0.531054, 0.542336, 0.558361, 0.581994, 0.618114, 0.675927", \
            "0.672897, 0.697793, 0.710232, 0.727398, 0.751925, 0.788734, 0.846758" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0284936, 0.042389, 0.0514864, 0.0664634, 0.0918864, 0.135319, 0.20943", \
            "0.0285949, 0.0424933, 0.0515748, 0.0665528, 0.0919451, 0.135356, 0.209446", \
            "0.0289492, 0.0427489, 0.0517738, 0.0666995, 0.092043, 0.135407, 0.209505", \
            "0.0298188, 0.043817, 0.0524073, 0.067227, 0.0924887, 0.135685, 0.209595", \
            "0.0332152, 0.0455205, 0.0546189, 0.068657, 0.0935032, 0.136202, 0.209988", \
            "0.0373433, 0.0491282, 0.0580565, 0.0719565, 0.0964939, 0.137777, 0.210817", \
            "0.046759, 0.0586423, 0.0659756, 0.0794504, 0.102472, 0.142114, 0.213083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0359693, 0.0368322, 0.037272, 0.0378146, 0.0383741, 0.0389121, 0.039313", \
            "0.0355694, 0.0364094, 0.0367556, 0.0372812, 0.0379696, 0.0384273, 0.0388521", \
            "0.0354098, 0.0362045, 0.0366144, 0.0371209, 0.0376778, 0.0381928, 0.0386011", \
            "0.0353182, 0.0360378, 0.0364184, 0.0368955, 0.037437, 0.03797, 0.0384159", \
            "0.0354842, 0.0360693, 0.0364041, 0.0368343, 0.0373455, 0.037875, 0.0383527", \
            "0.0365091, 0.0365551, 0.0366178, 0.0371759, 0.0376211, 0.038139, 0.0386412", \
            "0.0385442, 0.0385013, 0.0385054, 0.0387327, 0.0392937, 0.0397643, 0.0402666" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354442, 0.0365145, 0.037063, 0.0376851, 0.0382563, 0.038732, 0.0390614", \
            "0.0350096, 0.0360393, 0.0365254, 0.0371326, 0.0377854, 0.0382244, 0.0385737", \
            "0.0348398, 0.0358213, 0.0363326, 0.0369248, 0.0375124, 0.037993, 0.0383342", \
            "0.034753, 0.0356282, 0.0361068, 0.0366786, 0.0372685, 0.037785, 0.0381788", \
            "0.0349256, 0.0356212, 0.0360402, 0.036575, 0.0371601, 0.0377114, 0.0381577", \
            "0.0360548, 0.0362454, 0.0366331, 0.0370781, 0.0377894, 0.0382958, 0.038701", \
            "0.0379621, 0.0379491, 0.0381438, 0.0384674, 0.0390952, 0.0395719, 0.04" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00382941;
      rise_capacitance : 0.00386761;
      rise_capacitance_range (0.00286935, 0.00471133);
      fall_capacitance : 0.00379121;
      fall_capacitance_range (0.00282877, 0.00471096);
    }
  }
  cell (tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    dont_touch : true;
    cell_leakage_power : 5.93315;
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
    cell_leakage_power : 4.06107;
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
