library (redit_sg13g2_hot_1p08V_150C) {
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
  nom_temperature : 150;
  nom_voltage : 1.08;
  operating_conditions (redit_sg13g2_hot_1p08V_150C) {
    process : 1;
    temperature : 150;
    voltage : 1.08;
  }
  default_operating_conditions : redit_sg13g2_hot_1p08V_150C;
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
    cell_leakage_power : 4057.35;
    leakage_power () {
      value : 2325.9;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 5376.48;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2576.86;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 5292.61;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 3443.82;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 3660.99;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 4894.53;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 4887.62;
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
            "0.150946, 0.262501, 0.330835, 0.442561, 0.628417, 0.93735, 1.45158", \
            "0.179478, 0.290916, 0.35932, 0.470963, 0.65698, 0.965933, 1.48014", \
            "0.209912, 0.321265, 0.389512, 0.501285, 0.687223, 0.996339, 1.51052", \
            "0.269473, 0.381206, 0.449717, 0.561262, 0.747329, 1.05649, 1.57071", \
            "0.358782, 0.476233, 0.544941, 0.656867, 0.842842, 1.15181, 1.66614", \
            "0.479433, 0.609582, 0.678237, 0.790089, 0.976788, 1.28648, 1.80029", \
            "0.639813, 0.794221, 0.864174, 0.975927, 1.16212, 1.47178, 1.98687" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.159452, 0.266684, 0.326906, 0.424033, 0.58544, 0.853931, 1.30112", \
            "0.190461, 0.297288, 0.357583, 0.45475, 0.616164, 0.884661, 1.33184", \
            "0.21822, 0.325119, 0.385422, 0.482556, 0.644039, 0.912556, 1.35976", \
            "0.265721, 0.37482, 0.435231, 0.532487, 0.693989, 0.96255, 1.40976", \
            "0.330973, 0.44972, 0.511697, 0.609779, 0.771265, 1.03976, 1.48696", \
            "0.409519, 0.546017, 0.61062, 0.71005, 0.872706, 1.14226, 1.58909", \
            "0.499569, 0.668104, 0.739959, 0.843464, 1.007, 1.27615, 1.72396" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0388737, 0.167307, 0.261991, 0.420172, 0.685466, 1.12785, 1.86587", \
            "0.038694, 0.167701, 0.261961, 0.420272, 0.685505, 1.12793, 1.86577", \
            "0.0385776, 0.167332, 0.262364, 0.42005, 0.685498, 1.12803, 1.8658", \
            "0.0416425, 0.16864, 0.262248, 0.420062, 0.685372, 1.12796, 1.86578", \
            "0.0532036, 0.171966, 0.265234, 0.421559, 0.685989, 1.12916, 1.866", \
            "0.0715786, 0.180615, 0.269792, 0.425476, 0.690874, 1.13018, 1.86764", \
            "0.0976096, 0.199729, 0.281378, 0.431997, 0.69436, 1.13426, 1.87091" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0387636, 0.144779, 0.219861, 0.346872, 0.562755, 0.924367, 1.52727", \
            "0.0379925, 0.144864, 0.219761, 0.346953, 0.562767, 0.924412, 1.5274", \
            "0.0386594, 0.144717, 0.219884, 0.346975, 0.562719, 0.92428, 1.52735", \
            "0.0427867, 0.145637, 0.220385, 0.34721, 0.562824, 0.924322, 1.52745", \
            "0.051908, 0.15336, 0.225927, 0.350297, 0.564014, 0.924434, 1.52732", \
            "0.0725503, 0.168396, 0.236943, 0.357986, 0.569415, 0.927499, 1.52878", \
            "0.10421, 0.203575, 0.263999, 0.37475, 0.578544, 0.933448, 1.53348" \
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
            "0.130274, 0.244351, 0.311912, 0.422692, 0.607725, 0.915843, 1.42928", \
            "0.159852, 0.273756, 0.341423, 0.452244, 0.637294, 0.945481, 1.45889", \
            "0.187495, 0.30141, 0.369105, 0.480035, 0.665135, 0.973341, 1.48679", \
            "0.235747, 0.352993, 0.420892, 0.531689, 0.716879, 1.02518, 1.53864", \
            "0.30583, 0.433371, 0.501876, 0.613155, 0.798277, 1.10649, 1.62", \
            "0.40145, 0.548218, 0.618145, 0.72978, 0.915419, 1.22426, 1.73717", \
            "0.529803, 0.709954, 0.784452, 0.897814, 1.08385, 1.39251, 1.90636" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.166201, 0.276581, 0.337713, 0.43561, 0.597721, 0.866881, 1.31469", \
            "0.192402, 0.302541, 0.363665, 0.46161, 0.623792, 0.892938, 1.34076", \
            "0.221409, 0.331241, 0.392417, 0.490397, 0.652579, 0.921766, 1.36961", \
            "0.277369, 0.388014, 0.449282, 0.547287, 0.709546, 0.978819, 1.42668", \
            "0.357719, 0.475033, 0.537707, 0.63655, 0.798868, 1.0681, 1.51597", \
            "0.462405, 0.590691, 0.653748, 0.753124, 0.917033, 1.18809, 1.63582", \
            "0.592349, 0.742866, 0.808387, 0.908418, 1.07175, 1.34239, 1.79245" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402969, 0.166013, 0.259852, 0.417683, 0.682918, 1.12556, 1.86363", \
            "0.0408162, 0.166123, 0.259859, 0.417452, 0.682873, 1.12559, 1.8636", \
            "0.0415012, 0.166169, 0.26008, 0.417507, 0.683095, 1.12566, 1.86363", \
            "0.0480679, 0.167561, 0.260435, 0.41763, 0.682744, 1.12589, 1.86361", \
            "0.0599176, 0.174124, 0.26417, 0.419482, 0.683708, 1.1271, 1.86377", \
            "0.0815353, 0.187275, 0.272441, 0.42411, 0.688336, 1.12756, 1.86512", \
            "0.113299, 0.215226, 0.291953, 0.436212, 0.694069, 1.13257, 1.86775" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0408938, 0.147703, 0.222575, 0.349386, 0.56488, 0.926258, 1.52921", \
            "0.0413512, 0.147457, 0.2224, 0.349415, 0.564835, 0.92628, 1.52911", \
            "0.0415784, 0.147587, 0.222629, 0.349346, 0.564913, 0.926183, 1.52924", \
            "0.0452392, 0.148449, 0.222975, 0.349415, 0.564894, 0.926224, 1.52917", \
            "0.0546837, 0.15482, 0.227938, 0.353001, 0.566352, 0.926446, 1.52922", \
            "0.07339, 0.164052, 0.234499, 0.35857, 0.572618, 0.931265, 1.53162", \
            "0.0991745, 0.185552, 0.24887, 0.366921, 0.576957, 0.936712, 1.53846" \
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
            "0.198088, 0.309451, 0.377673, 0.489364, 0.675364, 0.984375, 1.49863", \
            "0.232266, 0.343722, 0.412046, 0.523657, 0.709588, 1.01863, 1.53288", \
            "0.261604, 0.372983, 0.441296, 0.552959, 0.738857, 1.04788, 1.56214", \
            "0.303165, 0.415099, 0.483298, 0.594894, 0.780838, 1.08981, 1.60409", \
            "0.360882, 0.471749, 0.539413, 0.651224, 0.837243, 1.14626, 1.66053", \
            "0.436214, 0.547945, 0.616018, 0.727195, 0.912424, 1.22051, 1.73478", \
            "0.528878, 0.642004, 0.710679, 0.822366, 1.00839, 1.3166, 1.82977" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.219639, 0.329527, 0.390634, 0.488597, 0.650778, 0.919998, 1.36787", \
            "0.254477, 0.364598, 0.425716, 0.523686, 0.685848, 0.955071, 1.40293", \
            "0.284508, 0.394494, 0.455605, 0.553535, 0.71573, 0.984919, 1.43277", \
            "0.327951, 0.438162, 0.499257, 0.597153, 0.759314, 1.02851, 1.47634", \
            "0.391681, 0.500225, 0.560625, 0.658504, 0.820815, 1.09005, 1.53796", \
            "0.47833, 0.587629, 0.648299, 0.745588, 0.906702, 1.17489, 1.62304", \
            "0.594939, 0.705662, 0.766657, 0.864277, 1.02591, 1.29425, 1.74069" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386032, 0.167016, 0.261633, 0.419753, 0.685014, 1.1277, 1.86559", \
            "0.038116, 0.167, 0.261562, 0.419613, 0.685301, 1.12786, 1.86559", \
            "0.038894, 0.167006, 0.261709, 0.419668, 0.685242, 1.12788, 1.86566", \
            "0.0384578, 0.167605, 0.261722, 0.41977, 0.685046, 1.12787, 1.8657", \
            "0.0383949, 0.166609, 0.261355, 0.419429, 0.685531, 1.12826, 1.86577", \
            "0.03938, 0.168193, 0.261144, 0.419606, 0.684499, 1.12625, 1.86604", \
            "0.0417109, 0.168558, 0.262632, 0.42143, 0.685904, 1.12736, 1.86416" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0415301, 0.147679, 0.2226, 0.349427, 0.564873, 0.926211, 1.52913", \
            "0.0411351, 0.147895, 0.222448, 0.349386, 0.564835, 0.926174, 1.52918", \
            "0.0418211, 0.147531, 0.222497, 0.349286, 0.564872, 0.926211, 1.52917", \
            "0.0421126, 0.147749, 0.222573, 0.349329, 0.564927, 0.926138, 1.52918", \
            "0.0406377, 0.146094, 0.221129, 0.348793, 0.565163, 0.926426, 1.52923", \
            "0.0415461, 0.146943, 0.221143, 0.347367, 0.562563, 0.924517, 1.52878", \
            "0.0432708, 0.147941, 0.222274, 0.348568, 0.563367, 0.923746, 1.52644" \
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
            "0.115335, 0.223002, 0.29036, 0.401084, 0.586077, 0.894162, 1.40754", \
            "0.143719, 0.251059, 0.318569, 0.429308, 0.614374, 0.922553, 1.43592", \
            "0.173413, 0.280719, 0.348154, 0.459062, 0.644222, 0.952415, 1.46588", \
            "0.22165, 0.33267, 0.400349, 0.511001, 0.696217, 1.0045, 1.51797", \
            "0.28727, 0.40624, 0.474415, 0.585964, 0.770978, 1.07909, 1.59255", \
            "0.373601, 0.508735, 0.576952, 0.688059, 0.8741, 1.18328, 1.69609", \
            "0.484631, 0.650874, 0.722107, 0.833892, 1.01934, 1.32831, 1.84257" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119769, 0.226734, 0.286895, 0.383983, 0.545368, 0.813874, 1.26104", \
            "0.148899, 0.255528, 0.315747, 0.412916, 0.574348, 0.842862, 1.29006", \
            "0.178714, 0.28531, 0.345653, 0.442846, 0.604355, 0.872895, 1.32011", \
            "0.225558, 0.336432, 0.39703, 0.494283, 0.655786, 0.924367, 1.3716", \
            "0.287355, 0.405342, 0.467554, 0.566852, 0.72851, 0.996905, 1.44404", \
            "0.364757, 0.497441, 0.560402, 0.659196, 0.822359, 1.09351, 1.54036", \
            "0.458877, 0.618995, 0.686058, 0.786572, 0.949587, 1.21948, 1.66867" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0342985, 0.163914, 0.25881, 0.417266, 0.682694, 1.12539, 1.86342", \
            "0.0338326, 0.164178, 0.258872, 0.417146, 0.682634, 1.12545, 1.86343", \
            "0.0352532, 0.164141, 0.259235, 0.417219, 0.683073, 1.12551, 1.86347", \
            "0.0432308, 0.166512, 0.259665, 0.417475, 0.682676, 1.1258, 1.86343", \
            "0.0555794, 0.172342, 0.263783, 0.419759, 0.684162, 1.127, 1.8638", \
            "0.0764911, 0.182372, 0.269297, 0.425039, 0.687459, 1.12862, 1.86568", \
            "0.105435, 0.209546, 0.287398, 0.433379, 0.694846, 1.13374, 1.86957" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376312, 0.14468, 0.219862, 0.346964, 0.562796, 0.924352, 1.52727", \
            "0.0379277, 0.144559, 0.21981, 0.346959, 0.562886, 0.924425, 1.52734", \
            "0.038215, 0.145166, 0.21997, 0.34699, 0.562826, 0.924274, 1.52747", \
            "0.0458158, 0.148172, 0.221422, 0.347557, 0.562876, 0.924336, 1.5274", \
            "0.0583657, 0.155484, 0.228769, 0.352925, 0.565905, 0.92475, 1.52732", \
            "0.0773029, 0.167343, 0.23609, 0.35842, 0.572586, 0.930712, 1.5308", \
            "0.10895, 0.19614, 0.256581, 0.371277, 0.578469, 0.936363, 1.53771" \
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
            "0.198088, 0.309451, 0.377673, 0.489364, 0.675364, 0.984375, 1.49863", \
            "0.232266, 0.343722, 0.412046, 0.523657, 0.709588, 1.01863, 1.53288", \
            "0.261604, 0.372983, 0.441296, 0.552959, 0.738857, 1.04788, 1.56214", \
            "0.303165, 0.415099, 0.483298, 0.594894, 0.780838, 1.08981, 1.60409", \
            "0.360882, 0.471749, 0.539413, 0.651224, 0.837243, 1.14626, 1.66053", \
            "0.436214, 0.547945, 0.616018, 0.727195, 0.912424, 1.22051, 1.73478", \
            "0.528878, 0.650874, 0.722107, 0.833892, 1.01934, 1.32831, 1.84257" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.219639, 0.329527, 0.390634, 0.488597, 0.650778, 0.919998, 1.36787", \
            "0.254477, 0.364598, 0.425716, 0.523686, 0.685848, 0.955071, 1.40293", \
            "0.284508, 0.394494, 0.455605, 0.553535, 0.71573, 0.984919, 1.43277", \
            "0.327951, 0.438162, 0.499257, 0.597153, 0.759314, 1.02851, 1.47634", \
            "0.391681, 0.500225, 0.560625, 0.658504, 0.820815, 1.09005, 1.53796", \
            "0.47833, 0.587629, 0.648299, 0.745588, 0.906702, 1.17489, 1.62304", \
            "0.594939, 0.705662, 0.766657, 0.864277, 1.02591, 1.29425, 1.74069" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386032, 0.167016, 0.261633, 0.419753, 0.685014, 1.1277, 1.86559", \
            "0.038116, 0.167, 0.261562, 0.419613, 0.685301, 1.12786, 1.86559", \
            "0.038894, 0.167006, 0.261709, 0.419668, 0.685242, 1.12788, 1.86566", \
            "0.0432308, 0.167605, 0.261722, 0.41977, 0.685046, 1.12787, 1.8657", \
            "0.0555794, 0.172342, 0.263783, 0.419759, 0.685531, 1.12826, 1.86577", \
            "0.0764911, 0.182372, 0.269297, 0.425039, 0.687459, 1.12862, 1.86604", \
            "0.105435, 0.209546, 0.287398, 0.433379, 0.694846, 1.13374, 1.86957" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0415301, 0.147679, 0.2226, 0.349427, 0.564873, 0.926211, 1.52913", \
            "0.0411351, 0.147895, 0.222448, 0.349386, 0.564835, 0.926174, 1.52918", \
            "0.0418211, 0.147531, 0.222497, 0.349286, 0.564872, 0.926211, 1.52917", \
            "0.0458158, 0.148172, 0.222573, 0.349329, 0.564927, 0.926138, 1.52918", \
            "0.0583657, 0.155484, 0.228769, 0.352925, 0.565905, 0.926426, 1.52923", \
            "0.0773029, 0.167343, 0.23609, 0.35842, 0.572586, 0.930712, 1.5308", \
            "0.10895, 0.19614, 0.256581, 0.371277, 0.578469, 0.936363, 1.53771" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00551096, 0.00582325, 0.00588395, 0.00592736, 0.00595674, 0.00597348, 0.00596592", \
            "0.0052646, 0.00556497, 0.00563053, 0.00568026, 0.00571428, 0.00573426, 0.0057267", \
            "0.00518382, 0.00545179, 0.00552015, 0.00557739, 0.00561924, 0.00564624, 0.00563976", \
            "0.00522906, 0.0054223, 0.00549007, 0.00555379, 0.00560682, 0.00564246, 0.0056403", \
            "0.00557681, 0.0056693, 0.00572578, 0.00578799, 0.0058482, 0.00589032, 0.00588978", \
            "0.00658157, 0.00652531, 0.00656338, 0.0066157, 0.00666684, 0.00669708, 0.0067014", \
            "0.00897219, 0.00869368, 0.00869087, 0.00868417, 0.00866808, 0.00874314, 0.0086994" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117007, 0.012113, 0.0121589, 0.0121859, 0.0122012, 0.0122095, 0.0122142", \
            "0.0114933, 0.0118892, 0.0119411, 0.0119736, 0.0119923, 0.0120025, 0.0120087", \
            "0.0114045, 0.0117813, 0.0118408, 0.0118811, 0.0119061, 0.0119205, 0.0119298", \
            "0.0113616, 0.0116863, 0.0117554, 0.0118075, 0.011843, 0.011865, 0.0118808", \
            "0.011449, 0.0116778, 0.0117529, 0.0118166, 0.0118649, 0.0118976, 0.0119245", \
            "0.0120138, 0.0120726, 0.0121393, 0.0122072, 0.0122665, 0.0123116, 0.0123616", \
            "0.0140075, 0.0137877, 0.0138154, 0.0138624, 0.0139173, 0.0139682, 0.0141191" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00354498, 0.00393601, 0.00397726, 0.00399789, 0.0040068, 0.00400896, 0.00398898", \
            "0.00326569, 0.00363242, 0.00368588, 0.00371801, 0.0037341, 0.0037395, 0.00371898", \
            "0.00315046, 0.00347841, 0.00354035, 0.0035843, 0.0036099, 0.00362178, 0.00360342", \
            "0.00311062, 0.0033757, 0.00344504, 0.00350152, 0.00354024, 0.00356184, 0.00354672", \
            "0.00330715, 0.00347506, 0.00353997, 0.00360239, 0.0036558, 0.0036855, 0.00367416", \
            "0.00412161, 0.00413381, 0.00418478, 0.0042464, 0.00429948, 0.0043227, 0.0043254", \
            "0.00633564, 0.00611912, 0.00613332, 0.00613462, 0.00612522, 0.00621864, 0.00617652" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115094, 0.0118735, 0.0119249, 0.0119592, 0.011981, 0.0119943, 0.0120024", \
            "0.0112845, 0.0116382, 0.0116985, 0.0117405, 0.0117678, 0.0117845, 0.011795", \
            "0.0112318, 0.0115512, 0.0116196, 0.0116713, 0.0117068, 0.0117293, 0.0117442", \
            "0.0112974, 0.0115455, 0.0116204, 0.0116841, 0.0117322, 0.0117648, 0.0117879", \
            "0.0116702, 0.0118062, 0.0118775, 0.0119472, 0.0120065, 0.0120505, 0.012086", \
            "0.0126864, 0.0126593, 0.0127125, 0.012776, 0.012839, 0.0128922, 0.012949", \
            "0.0150598, 0.0147815, 0.0147963, 0.014834, 0.0148852, 0.0149381, 0.0150819" \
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
            "0.0154913, 0.0157644, 0.0158202, 0.0158682, 0.0159073, 0.0159332, 0.0159289", \
            "0.0153364, 0.0156193, 0.0156754, 0.0157216, 0.0157583, 0.0157831, 0.0157766", \
            "0.0152808, 0.0155683, 0.0156272, 0.0156734, 0.0157075, 0.0157302, 0.0157194", \
            "0.0153211, 0.0156144, 0.0156758, 0.0157215, 0.0157529, 0.0157712, 0.015755", \
            "0.0156564, 0.015945, 0.0160062, 0.0160545, 0.0160898, 0.0161028, 0.0160812", \
            "0.0166869, 0.0169492, 0.017015, 0.0170706, 0.017104, 0.0171007, 0.0170888", \
            "0.0192186, 0.0194496, 0.0195151, 0.0195414, 0.019521, 0.019615, 0.0195566" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124009, 0.012703, 0.0127656, 0.0128172, 0.0128565, 0.012884, 0.0129018", \
            "0.0121261, 0.0124386, 0.0125007, 0.0125507, 0.0125886, 0.0126152, 0.0126327", \
            "0.0120687, 0.0123877, 0.0124506, 0.0124997, 0.0125361, 0.0125616, 0.0125784", \
            "0.0121508, 0.0124762, 0.0125375, 0.0125833, 0.012616, 0.0126386, 0.0126534", \
            "0.0125445, 0.012869, 0.0129316, 0.012978, 0.0130103, 0.0130319, 0.0130459", \
            "0.0136563, 0.0139627, 0.0140274, 0.0140764, 0.0141104, 0.0141328, 0.0141468", \
            "0.0162519, 0.0165324, 0.0166018, 0.0166571, 0.0166972, 0.0167239, 0.0167404" \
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
            "0.00492209, 0.00531662, 0.00536026, 0.00538477, 0.00539784, 0.00540216, 0.00538056", \
            "0.00431338, 0.00466258, 0.00472144, 0.00476096, 0.0047844, 0.00479304, 0.00477252", \
            "0.00422904, 0.00452974, 0.00459778, 0.00465102, 0.00468612, 0.0047034, 0.0046872", \
            "0.00445172, 0.00467964, 0.00475027, 0.00481367, 0.00486108, 0.00488916, 0.00487836", \
            "0.00534321, 0.00546718, 0.00552679, 0.00558857, 0.00564624, 0.00567864, 0.0056754", \
            "0.00762862, 0.00760212, 0.00764737, 0.00770569, 0.00775548, 0.00777168, 0.00779544", \
            "0.0128801, 0.0126204, 0.0126243, 0.0125781, 0.0126101, 0.0127278, 0.0126803" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154517, 0.0158741, 0.0159142, 0.0159381, 0.015952, 0.0159599, 0.0159643", \
            "0.0149218, 0.0153082, 0.0153635, 0.0153996, 0.0154218, 0.0154345, 0.0154424", \
            "0.0148791, 0.0152211, 0.0152887, 0.0153379, 0.0153707, 0.0153908, 0.0154038", \
            "0.01513, 0.0153918, 0.0154673, 0.0155296, 0.0155753, 0.0156057, 0.0156268", \
            "0.0160244, 0.0161675, 0.0162402, 0.0163092, 0.0163664, 0.0164081, 0.0164412", \
            "0.0183002, 0.018265, 0.0183207, 0.0183849, 0.0184469, 0.0184981, 0.018552", \
            "0.0235208, 0.0232119, 0.0232295, 0.0232696, 0.0233215, 0.0233737, 0.02351" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102067, 0.0105405, 0.0105902, 0.0106265, 0.0106526, 0.0106677, 0.0106547", \
            "0.00982491, 0.0101409, 0.0101984, 0.0102413, 0.0102713, 0.0102881, 0.0102746", \
            "0.00975493, 0.010049, 0.0101125, 0.0101622, 0.0101968, 0.0102168, 0.0102033", \
            "0.00988641, 0.010147, 0.010213, 0.0102676, 0.010307, 0.0103302, 0.0103167", \
            "0.0104998, 0.0107061, 0.0107665, 0.0108215, 0.010868, 0.0108907, 0.0108783", \
            "0.0121577, 0.0122757, 0.0123312, 0.0123881, 0.0124297, 0.0124362, 0.0124421", \
            "0.0160493, 0.016035, 0.0160697, 0.0160598, 0.0160655, 0.0161714, 0.0161185" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0139263, 0.0142885, 0.0143399, 0.0143777, 0.0144043, 0.0144219, 0.0144331", \
            "0.013524, 0.0138734, 0.0139321, 0.0139751, 0.0140052, 0.0140248, 0.0140375", \
            "0.0134739, 0.0138044, 0.0138696, 0.0139188, 0.0139534, 0.0139762, 0.0139911", \
            "0.0136404, 0.013934, 0.0140024, 0.0140565, 0.0140957, 0.0141221, 0.0141401", \
            "0.0142845, 0.0145182, 0.0145859, 0.0146436, 0.0146884, 0.01472, 0.0147435", \
            "0.0159782, 0.0161138, 0.016174, 0.0162307, 0.0162787, 0.0163155, 0.0163494", \
            "0.0198864, 0.0198722, 0.0199156, 0.0199633, 0.0200094, 0.0200488, 0.0201252" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00342463;
      rise_capacitance : 0.00341545;
      rise_capacitance_range (0.00257307, 0.00398124);
      fall_capacitance : 0.00343382;
      fall_capacitance_range (0.00271016, 0.00397928);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00346078;
      rise_capacitance : 0.00349281;
      rise_capacitance_range (0.00263478, 0.0041012);
      fall_capacitance : 0.00342875;
      fall_capacitance_range (0.00254923, 0.00405243);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00699506;
      rise_capacitance : 0.00695092;
      rise_capacitance_range (0.00519856, 0.00868337);
      fall_capacitance : 0.0070392;
      fall_capacitance_range (0.00539023, 0.00867546);
    }
  }
}
