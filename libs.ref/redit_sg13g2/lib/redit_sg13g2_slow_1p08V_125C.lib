library (redit_sg13g2_slow_1p08V_125C) {
  comment : "redit_sg13g2: characterised with ngspice by redit.char";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5074;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (redit_sg13g2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : redit_sg13g2_slow_1p08V_125C;
  lu_table_template (redit_delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (redit_power_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (redit_mux2_1) {
    /* area from LEF redit_sg13g2.lef SIZE 4.8 BY 3.78 */
    area : 18.144;
    cell_leakage_power : 1260.14;
    leakage_power () {
      value : 789.188;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1514.85;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 878.156;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1492.95;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1110.26;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1186.67;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1557.65;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1551.42;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149518, 0.260821, 0.329573, 0.442145, 0.629429, 0.940792, 1.45909", \
            "0.179157, 0.290385, 0.359213, 0.471676, 0.659135, 0.970483, 1.48878", \
            "0.210524, 0.321673, 0.390363, 0.502971, 0.690332, 1.00184, 1.52012", \
            "0.272134, 0.38351, 0.452268, 0.564808, 0.75225, 1.06389, 1.58217", \
            "0.365553, 0.48247, 0.551531, 0.664253, 0.851726, 1.16308, 1.68161", \
            "0.493356, 0.62184, 0.690794, 0.803434, 0.991669, 1.30346, 1.82157", \
            "0.661447, 0.814697, 0.884509, 0.996857, 1.18424, 1.49646, 2.01561" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.161155, 0.266924, 0.3262, 0.421738, 0.580517, 0.84462, 1.28449", \
            "0.193266, 0.298747, 0.358024, 0.453586, 0.612403, 0.876508, 1.3164", \
            "0.222593, 0.32793, 0.387253, 0.482844, 0.641673, 0.905822, 1.34572", \
            "0.273952, 0.380815, 0.44026, 0.535913, 0.694775, 0.958967, 1.39887", \
            "0.346768, 0.463424, 0.524333, 0.620719, 0.779576, 1.04367, 1.48355", \
            "0.438163, 0.572318, 0.635761, 0.733518, 0.893527, 1.15854, 1.59812", \
            "0.542912, 0.709388, 0.779906, 0.881416, 1.04198, 1.30657, 1.74701" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377942, 0.167501, 0.262634, 0.421741, 0.688113, 1.13243, 1.87415", \
            "0.0374857, 0.167898, 0.262635, 0.421482, 0.688224, 1.13246, 1.87346", \
            "0.037366, 0.167403, 0.262804, 0.421494, 0.688223, 1.13249, 1.87353", \
            "0.0403713, 0.168196, 0.262906, 0.421353, 0.688183, 1.13264, 1.87347", \
            "0.0518849, 0.171886, 0.26567, 0.422807, 0.688587, 1.13376, 1.87376", \
            "0.0707006, 0.178996, 0.269581, 0.427113, 0.693676, 1.1347, 1.87515", \
            "0.0973878, 0.1978, 0.280622, 0.43122, 0.696795, 1.13828, 1.87829" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381688, 0.142403, 0.21564, 0.340234, 0.551656, 0.905704, 1.49634", \
            "0.0376851, 0.142235, 0.215626, 0.340305, 0.551561, 0.905676, 1.49637", \
            "0.037821, 0.1422, 0.215602, 0.340272, 0.551577, 0.905697, 1.4965", \
            "0.0420855, 0.142909, 0.216221, 0.340361, 0.551813, 0.905719, 1.49651", \
            "0.0507781, 0.15006, 0.221246, 0.343341, 0.552693, 0.90593, 1.4964", \
            "0.0713982, 0.164541, 0.231892, 0.350757, 0.557596, 0.908804, 1.49766", \
            "0.101454, 0.198577, 0.257823, 0.366412, 0.565995, 0.913832, 1.50231" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.130335, 0.244084, 0.31211, 0.423751, 0.610207, 0.920825, 1.43839", \
            "0.16104, 0.274749, 0.342864, 0.454538, 0.641146, 0.951721, 1.46926", \
            "0.190064, 0.303659, 0.371783, 0.483581, 0.670179, 0.980883, 1.49843", \
            "0.241371, 0.357934, 0.426196, 0.537847, 0.724542, 1.03525, 1.55289", \
            "0.317161, 0.443548, 0.512364, 0.624563, 0.811059, 1.12174, 1.63946", \
            "0.420722, 0.566522, 0.63655, 0.748929, 0.935942, 1.24701, 1.76432", \
            "0.558223, 0.738837, 0.812898, 0.926429, 1.11355, 1.42442, 1.94265" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.168536, 0.277208, 0.337324, 0.43364, 0.593114, 0.857867, 1.29833", \
            "0.195446, 0.304094, 0.364213, 0.460559, 0.620076, 0.884819, 1.32532", \
            "0.225311, 0.333736, 0.393873, 0.490268, 0.649822, 0.914597, 1.3551", \
            "0.283884, 0.392754, 0.45298, 0.549446, 0.709053, 0.973914, 1.41445", \
            "0.37056, 0.485881, 0.547524, 0.644594, 0.804241, 1.0691, 1.50963", \
            "0.483711, 0.610699, 0.672715, 0.770495, 0.931772, 1.19826, 1.63863", \
            "0.625285, 0.774772, 0.839194, 0.937402, 1.09786, 1.36394, 1.8066" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0396601, 0.166223, 0.260623, 0.419065, 0.685649, 1.13025, 1.87147", \
            "0.0407002, 0.166253, 0.260549, 0.41904, 0.685606, 1.13028, 1.87146", \
            "0.0411122, 0.166295, 0.261089, 0.419077, 0.68595, 1.1305, 1.87148", \
            "0.0465559, 0.168499, 0.261002, 0.419166, 0.685596, 1.13048, 1.87149", \
            "0.0585777, 0.172933, 0.264792, 0.420866, 0.686439, 1.1317, 1.87165", \
            "0.081043, 0.185296, 0.272087, 0.425523, 0.68957, 1.13215, 1.87272", \
            "0.114043, 0.212407, 0.289801, 0.435856, 0.694491, 1.13616, 1.87545" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0404416, 0.144869, 0.218337, 0.342463, 0.553625, 0.907517, 1.4981", \
            "0.0401475, 0.14479, 0.218114, 0.342479, 0.553645, 0.907631, 1.49811", \
            "0.0408385, 0.144813, 0.218358, 0.342579, 0.553651, 0.907629, 1.49824", \
            "0.0431118, 0.145526, 0.218448, 0.342713, 0.553741, 0.907541, 1.49845", \
            "0.0536137, 0.15163, 0.223319, 0.345582, 0.554806, 0.907856, 1.49827", \
            "0.0725588, 0.160672, 0.229826, 0.351634, 0.560988, 0.912596, 1.50056", \
            "0.0987058, 0.18153, 0.244323, 0.359164, 0.565007, 0.917391, 1.50722" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197367, 0.30848, 0.377173, 0.489646, 0.677077, 0.988525, 1.50686", \
            "0.23276, 0.34393, 0.412686, 0.525131, 0.712529, 1.02398, 1.54231", \
            "0.263643, 0.374803, 0.443555, 0.55609, 0.743378, 1.05485, 1.57316", \
            "0.309002, 0.420446, 0.489055, 0.60151, 0.78887, 1.10031, 1.61862", \
            "0.371847, 0.482327, 0.550671, 0.663327, 0.850791, 1.16223, 1.68075", \
            "0.454836, 0.566166, 0.634725, 0.746771, 0.933372, 1.24415, 1.76242", \
            "0.559594, 0.672219, 0.740971, 0.853356, 1.04066, 1.35137, 1.86854" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.222275, 0.330577, 0.390673, 0.487023, 0.646559, 0.911369, 1.35191", \
            "0.258242, 0.366581, 0.426658, 0.523041, 0.682556, 0.947368, 1.38789", \
            "0.289296, 0.397588, 0.457733, 0.554057, 0.713585, 0.978361, 1.41889", \
            "0.335353, 0.443967, 0.504082, 0.600396, 0.759899, 1.02467, 1.46517", \
            "0.402904, 0.509931, 0.569403, 0.665762, 0.825392, 1.09024, 1.5308", \
            "0.495604, 0.603195, 0.662926, 0.758572, 0.917031, 1.18087, 1.6217", \
            "0.619815, 0.728815, 0.788768, 0.884802, 1.04376, 1.30767, 1.7468" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373879, 0.16718, 0.262316, 0.421248, 0.687688, 1.13229, 1.87334", \
            "0.0373386, 0.167098, 0.262416, 0.421112, 0.687881, 1.13239, 1.87334", \
            "0.0374106, 0.167251, 0.262319, 0.421147, 0.688065, 1.1324, 1.8734", \
            "0.0373883, 0.167659, 0.262379, 0.421106, 0.687723, 1.13273, 1.87343", \
            "0.0375983, 0.166624, 0.262573, 0.420996, 0.688369, 1.13297, 1.87351", \
            "0.0379892, 0.167612, 0.262256, 0.421267, 0.687238, 1.13101, 1.8739", \
            "0.0402616, 0.169236, 0.263101, 0.422729, 0.687983, 1.13175, 1.87133" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0405792, 0.144976, 0.218139, 0.342434, 0.553593, 0.907586, 1.49817", \
            "0.0408649, 0.14479, 0.218284, 0.342456, 0.553645, 0.907546, 1.49814", \
            "0.0409084, 0.144825, 0.218374, 0.342419, 0.55364, 0.907537, 1.4983", \
            "0.041584, 0.145023, 0.218337, 0.342617, 0.553622, 0.907541, 1.49813", \
            "0.040543, 0.143309, 0.217068, 0.342007, 0.5538, 0.907738, 1.49823", \
            "0.0401592, 0.144137, 0.216775, 0.340413, 0.551249, 0.905952, 1.49786", \
            "0.0426424, 0.145132, 0.217729, 0.341532, 0.551845, 0.904987, 1.49548" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115167, 0.222937, 0.290805, 0.402438, 0.588882, 0.899459, 1.41699", \
            "0.144489, 0.252009, 0.320034, 0.43167, 0.61821, 0.928861, 1.44638", \
            "0.175229, 0.282613, 0.350615, 0.462362, 0.649004, 0.95973, 1.4773", \
            "0.22597, 0.336915, 0.405043, 0.516575, 0.703277, 1.01409, 1.53169", \
            "0.296565, 0.414609, 0.483439, 0.595753, 0.782141, 1.09281, 1.61044", \
            "0.388744, 0.52295, 0.591425, 0.703334, 0.890869, 1.20257, 1.71941", \
            "0.506932, 0.672123, 0.742963, 0.854892, 1.04143, 1.35247, 1.87082" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121865, 0.227298, 0.286512, 0.382029, 0.540784, 0.804895, 1.24476", \
            "0.151883, 0.257, 0.316271, 0.411863, 0.57065, 0.834768, 1.27464", \
            "0.182911, 0.287878, 0.347265, 0.442879, 0.601757, 0.865897, 1.30581", \
            "0.232955, 0.342189, 0.401745, 0.497448, 0.656359, 0.920546, 1.36048", \
            "0.300798, 0.417177, 0.478421, 0.576015, 0.734984, 0.998997, 1.43882", \
            "0.385996, 0.517547, 0.579472, 0.676651, 0.837184, 1.10386, 1.54331", \
            "0.491046, 0.649756, 0.715437, 0.813779, 0.973638, 1.23885, 1.6807" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334474, 0.164273, 0.259697, 0.418988, 0.6856, 1.1301, 1.87129", \
            "0.0340109, 0.164568, 0.259723, 0.418773, 0.685484, 1.1301, 1.87128", \
            "0.0341799, 0.164418, 0.260193, 0.418835, 0.685667, 1.13031, 1.87134", \
            "0.0413235, 0.166759, 0.260324, 0.419092, 0.685569, 1.13051, 1.8714", \
            "0.0548857, 0.171842, 0.264871, 0.421359, 0.686831, 1.13176, 1.87171", \
            "0.075084, 0.181139, 0.269333, 0.426289, 0.691575, 1.13323, 1.87324", \
            "0.104468, 0.206852, 0.285621, 0.433259, 0.696021, 1.13829, 1.87648" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373199, 0.142062, 0.215577, 0.340248, 0.551583, 0.905759, 1.49643", \
            "0.0370908, 0.14208, 0.215801, 0.34017, 0.551699, 0.90581, 1.49646", \
            "0.0376833, 0.142519, 0.215802, 0.340211, 0.551654, 0.905664, 1.49643", \
            "0.0456375, 0.14465, 0.216768, 0.340729, 0.55171, 0.905708, 1.49657", \
            "0.0574971, 0.152575, 0.224016, 0.345915, 0.554374, 0.906176, 1.49637", \
            "0.0780237, 0.1643, 0.231566, 0.351553, 0.56106, 0.911979, 1.49963", \
            "0.108058, 0.190807, 0.251276, 0.362743, 0.565797, 0.917085, 1.50634" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197367, 0.30848, 0.377173, 0.489646, 0.677077, 0.988525, 1.50686", \
            "0.23276, 0.34393, 0.412686, 0.525131, 0.712529, 1.02398, 1.54231", \
            "0.263643, 0.374803, 0.443555, 0.55609, 0.743378, 1.05485, 1.57316", \
            "0.309002, 0.420446, 0.489055, 0.60151, 0.78887, 1.10031, 1.61862", \
            "0.371847, 0.482327, 0.550671, 0.663327, 0.850791, 1.16223, 1.68075", \
            "0.454836, 0.566166, 0.634725, 0.746771, 0.933372, 1.24415, 1.76242", \
            "0.559594, 0.672219, 0.742963, 0.854892, 1.04143, 1.35247, 1.87082" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.222275, 0.330577, 0.390673, 0.487023, 0.646559, 0.911369, 1.35191", \
            "0.258242, 0.366581, 0.426658, 0.523041, 0.682556, 0.947368, 1.38789", \
            "0.289296, 0.397588, 0.457733, 0.554057, 0.713585, 0.978361, 1.41889", \
            "0.335353, 0.443967, 0.504082, 0.600396, 0.759899, 1.02467, 1.46517", \
            "0.402904, 0.509931, 0.569403, 0.665762, 0.825392, 1.09024, 1.5308", \
            "0.495604, 0.603195, 0.662926, 0.758572, 0.917031, 1.18087, 1.6217", \
            "0.619815, 0.728815, 0.788768, 0.884802, 1.04376, 1.30767, 1.7468" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373879, 0.16718, 0.262316, 0.421248, 0.687688, 1.13229, 1.87334", \
            "0.0373386, 0.167098, 0.262416, 0.421112, 0.687881, 1.13239, 1.87334", \
            "0.0374106, 0.167251, 0.262319, 0.421147, 0.688065, 1.1324, 1.8734", \
            "0.0413235, 0.167659, 0.262379, 0.421106, 0.687723, 1.13273, 1.87343", \
            "0.0548857, 0.171842, 0.264871, 0.421359, 0.688369, 1.13297, 1.87351", \
            "0.075084, 0.181139, 0.269333, 0.426289, 0.691575, 1.13323, 1.8739", \
            "0.104468, 0.206852, 0.285621, 0.433259, 0.696021, 1.13829, 1.87648" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0405792, 0.144976, 0.218139, 0.342434, 0.553593, 0.907586, 1.49817", \
            "0.0408649, 0.14479, 0.218284, 0.342456, 0.553645, 0.907546, 1.49814", \
            "0.0409084, 0.144825, 0.218374, 0.342419, 0.55364, 0.907537, 1.4983", \
            "0.0456375, 0.145023, 0.218337, 0.342617, 0.553622, 0.907541, 1.49813", \
            "0.0574971, 0.152575, 0.224016, 0.345915, 0.554374, 0.907738, 1.49823", \
            "0.0780237, 0.1643, 0.231566, 0.351553, 0.56106, 0.911979, 1.49963", \
            "0.108058, 0.190807, 0.251276, 0.362743, 0.565797, 0.917085, 1.50634" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00536765, 0.00569603, 0.00575667, 0.00579971, 0.00582876, 0.0058455, 0.0058374", \
            "0.00512485, 0.00544088, 0.00550638, 0.00555595, 0.00558954, 0.00560952, 0.00560088", \
            "0.00502776, 0.00531355, 0.00538229, 0.00543964, 0.005481, 0.00550746, 0.00550152", \
            "0.00501541, 0.00523724, 0.00530685, 0.0053716, 0.0054243, 0.00546048, 0.00545832", \
            "0.00521784, 0.00536258, 0.00542365, 0.0054891, 0.0055512, 0.0055944, 0.00559602", \
            "0.00591694, 0.00593881, 0.00598736, 0.00604681, 0.00610308, 0.0061371, 0.00614628", \
            "0.0076461, 0.00749504, 0.00751135, 0.00751756, 0.00751626, 0.00760104, 0.00756594" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116159, 0.0120377, 0.0120827, 0.012109, 0.0121238, 0.0121318, 0.0121365", \
            "0.0114066, 0.0118138, 0.0118648, 0.0118963, 0.0119143, 0.0119241, 0.0119302", \
            "0.0113159, 0.0117084, 0.0117669, 0.0118062, 0.0118303, 0.011844, 0.0118532", \
            "0.0112588, 0.0116062, 0.0116751, 0.0117262, 0.0117606, 0.0117819, 0.0117972", \
            "0.01127, 0.0115457, 0.0116234, 0.011688, 0.0117362, 0.0117688, 0.0117952", \
            "0.0115826, 0.0117242, 0.0117993, 0.0118723, 0.0119341, 0.0119802, 0.0120299", \
            "0.0128774, 0.0127949, 0.0128426, 0.0129044, 0.0129691, 0.0130257, 0.013177" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00349971, 0.00389578, 0.00393638, 0.00395604, 0.00396414, 0.00396468, 0.00394524", \
            "0.00322661, 0.00360164, 0.00365477, 0.0036862, 0.00370116, 0.00370494, 0.00368442", \
            "0.00310348, 0.00344326, 0.00350498, 0.00354829, 0.00357372, 0.00358398, 0.00356508", \
            "0.00302574, 0.00331247, 0.00338234, 0.00343861, 0.00347652, 0.00349704, 0.00348192", \
            "0.0030974, 0.00330939, 0.00337786, 0.00344239, 0.00349596, 0.0035262, 0.00351486", \
            "0.00359891, 0.00368512, 0.00374463, 0.00381127, 0.00386856, 0.00389448, 0.00389988", \
            "0.00513451, 0.00504187, 0.00507303, 0.00508561, 0.00508734, 0.00518832, 0.0051543" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114043, 0.011785, 0.011836, 0.0118698, 0.0118912, 0.0119042, 0.0119124", \
            "0.0111758, 0.0115468, 0.0116064, 0.0116475, 0.0116739, 0.01169, 0.0117004", \
            "0.0111053, 0.0114458, 0.0115139, 0.0115646, 0.0115992, 0.011621, 0.0116355", \
            "0.0111133, 0.0113943, 0.0114706, 0.0115345, 0.0115822, 0.0116144, 0.0116371", \
            "0.0113457, 0.0115358, 0.0116119, 0.0116845, 0.011745, 0.0117896, 0.011825", \
            "0.0120566, 0.0121141, 0.012178, 0.0122488, 0.0123165, 0.0123723, 0.0124299", \
            "0.0137811, 0.01364, 0.0136754, 0.0137291, 0.0137918, 0.013852, 0.0139985" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153443, 0.0156314, 0.0156866, 0.0157339, 0.0157723, 0.0157982, 0.015795", \
            "0.015189, 0.0154878, 0.0155436, 0.015589, 0.0156254, 0.0156503, 0.0156438", \
            "0.0150966, 0.0154007, 0.0154594, 0.0155052, 0.015539, 0.0155606, 0.0155509", \
            "0.0150733, 0.0153842, 0.0154458, 0.0154913, 0.0155228, 0.0155401, 0.0155239", \
            "0.0152654, 0.0155679, 0.0156289, 0.0156768, 0.0157118, 0.0157237, 0.0157021", \
            "0.0159504, 0.0162353, 0.0163026, 0.0163591, 0.0163933, 0.0163901, 0.0163804", \
            "0.0178545, 0.0180688, 0.018129, 0.0181496, 0.0181246, 0.0182174, 0.0181602" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123285, 0.012654, 0.0127166, 0.0127678, 0.0128066, 0.0128337, 0.0128517", \
            "0.012037, 0.0123727, 0.0124349, 0.0124845, 0.012522, 0.0125484, 0.012566", \
            "0.0119539, 0.0122937, 0.0123565, 0.012405, 0.012441, 0.0124662, 0.0124831", \
            "0.0119591, 0.0123093, 0.0123712, 0.012417, 0.0124496, 0.0124721, 0.012487", \
            "0.0121984, 0.0125465, 0.0126092, 0.0126551, 0.012687, 0.0127083, 0.0127221", \
            "0.0129677, 0.0133001, 0.0133651, 0.0134137, 0.0134473, 0.0134693, 0.0134833", \
            "0.0148576, 0.0151621, 0.0152306, 0.0152846, 0.0153236, 0.0153494, 0.0153656" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00487254, 0.00527591, 0.00531932, 0.00534287, 0.00535464, 0.00535896, 0.0053406", \
            "0.00424779, 0.0046048, 0.00466366, 0.00470232, 0.004725, 0.00473364, 0.00471528", \
            "0.00410323, 0.00441709, 0.00448502, 0.00453794, 0.00457272, 0.00459216, 0.00457704", \
            "0.00419243, 0.00444377, 0.00451548, 0.0045792, 0.0046278, 0.00465804, 0.00464832", \
            "0.00478571, 0.00495385, 0.00501822, 0.00508345, 0.00514296, 0.00518076, 0.00517536", \
            "0.00641749, 0.00646564, 0.00651996, 0.00658498, 0.00664092, 0.00666792, 0.0066798", \
            "0.0103031, 0.0101642, 0.0101886, 0.0102012, 0.0101822, 0.0102946, 0.0102686" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015389, 0.0158232, 0.0158624, 0.0158855, 0.0158988, 0.0159063, 0.0159108", \
            "0.0148409, 0.0152389, 0.0152928, 0.0153276, 0.0153486, 0.0153608, 0.0153684", \
            "0.0147477, 0.0151084, 0.0151755, 0.0152238, 0.0152555, 0.0152751, 0.0152877", \
            "0.0148679, 0.0151638, 0.015241, 0.0153036, 0.0153492, 0.0153793, 0.0154004", \
            "0.0154689, 0.0156672, 0.0157449, 0.0158167, 0.0158752, 0.0159176, 0.0159508", \
            "0.0170904, 0.0171463, 0.0172128, 0.0172843, 0.0173507, 0.0174044, 0.0174591", \
            "0.0209229, 0.02076, 0.020798, 0.0208536, 0.0209164, 0.0209753, 0.0211132" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101084, 0.0104536, 0.0105029, 0.0105384, 0.0105635, 0.0105786, 0.0105678", \
            "0.0097184, 0.0100463, 0.0101036, 0.0101457, 0.0101752, 0.010192, 0.0101795", \
            "0.0095999, 0.00990889, 0.00997223, 0.0100216, 0.0100559, 0.0100764, 0.010064", \
            "0.00963289, 0.00991397, 0.00998066, 0.0100353, 0.0100753, 0.0100991, 0.0100861", \
            "0.0100255, 0.0102609, 0.0103236, 0.0103801, 0.0104274, 0.0104522, 0.0104387", \
            "0.011184, 0.0113505, 0.0114113, 0.011472, 0.0115171, 0.011529, 0.0115301", \
            "0.0140788, 0.0141165, 0.0141588, 0.0141754, 0.0141534, 0.014256, 0.0142144" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138588, 0.0142386, 0.0142895, 0.0143266, 0.0143527, 0.01437, 0.0143812", \
            "0.013439, 0.0138058, 0.0138639, 0.013906, 0.0139353, 0.0139546, 0.0139672", \
            "0.0133508, 0.0137011, 0.013766, 0.0138144, 0.0138482, 0.0138707, 0.0138854", \
            "0.0134135, 0.0137366, 0.0138061, 0.0138603, 0.0138994, 0.0139257, 0.0139437", \
            "0.0138337, 0.0141069, 0.0141771, 0.0142359, 0.0142811, 0.0143129, 0.0143365", \
            "0.015029, 0.0152232, 0.015289, 0.015349, 0.015399, 0.0154369, 0.0154712", \
            "0.0178903, 0.017961, 0.0180143, 0.0180691, 0.01812, 0.0181624, 0.0182394" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00341726;
      rise_capacitance : 0.00340741;
      rise_capacitance_range (0.00257778, 0.0039652);
      fall_capacitance : 0.00342711;
      fall_capacitance_range (0.00271108, 0.00396965);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00345558;
      rise_capacitance : 0.00348731;
      rise_capacitance_range (0.00262337, 0.00409898);
      fall_capacitance : 0.00342385;
      fall_capacitance_range (0.00254682, 0.00404819);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0069995;
      rise_capacitance : 0.00694553;
      rise_capacitance_range (0.00519584, 0.00867609);
      fall_capacitance : 0.00705347;
      fall_capacitance_range (0.00541193, 0.00868275);
    }
  }
}
