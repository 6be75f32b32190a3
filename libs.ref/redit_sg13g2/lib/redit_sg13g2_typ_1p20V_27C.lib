library (redit_sg13g2_typ_1p20V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (redit_sg13g2_typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : redit_sg13g2_typ_1p20V_27C;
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
    cell_leakage_power : 233.926;
    leakage_power () {
      value : 243.947;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 211.256;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 238.785;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 209.478;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 233.64;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 225.947;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 264.885;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 243.472;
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
            "0.0941976, 0.165549, 0.209466, 0.281256, 0.400899, 0.599747, 0.930769", \
            "0.123941, 0.19516, 0.239098, 0.31103, 0.430598, 0.629507, 0.960573", \
            "0.154039, 0.225302, 0.269239, 0.340985, 0.460705, 0.659609, 0.990752", \
            "0.201546, 0.275217, 0.319343, 0.391179, 0.510809, 0.709765, 1.04089", \
            "0.267402, 0.346212, 0.390296, 0.462379, 0.582504, 0.781332, 1.11244", \
            "0.355297, 0.445157, 0.48931, 0.560958, 0.680867, 0.880104, 1.21214", \
            "0.472544, 0.581504, 0.627469, 0.699511, 0.819086, 1.01854, 1.3499" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104283, 0.169724, 0.205658, 0.263098, 0.35827, 0.516441, 0.779846", \
            "0.132285, 0.197779, 0.233727, 0.291221, 0.386414, 0.544601, 0.808012", \
            "0.156464, 0.222308, 0.258323, 0.315842, 0.411065, 0.56929, 0.832708", \
            "0.191262, 0.261953, 0.298726, 0.356472, 0.451718, 0.609914, 0.873354", \
            "0.235767, 0.314859, 0.352964, 0.411765, 0.507846, 0.666332, 0.929621", \
            "0.289126, 0.383301, 0.424355, 0.484759, 0.581167, 0.739993, 1.0042", \
            "0.355367, 0.474421, 0.523078, 0.589022, 0.688171, 0.847668, 1.11146" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240714, 0.108105, 0.169572, 0.272395, 0.445197, 0.732979, 1.21307", \
            "0.024049, 0.108067, 0.169872, 0.272359, 0.445009, 0.733237, 1.21316", \
            "0.0251356, 0.108165, 0.169632, 0.273076, 0.44502, 0.733448, 1.21332", \
            "0.0309399, 0.110479, 0.171157, 0.27288, 0.445219, 0.733046, 1.21364", \
            "0.0397045, 0.11328, 0.173031, 0.275115, 0.44653, 0.733935, 1.21396", \
            "0.0528164, 0.12148, 0.177164, 0.276992, 0.44909, 0.73663, 1.21515", \
            "0.0712077, 0.139499, 0.189446, 0.283496, 0.452916, 0.740025, 1.21852" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235185, 0.0872742, 0.131372, 0.206249, 0.333601, 0.547334, 0.904042", \
            "0.0243336, 0.0872268, 0.131586, 0.20624, 0.33364, 0.547304, 0.904046", \
            "0.0248549, 0.0875384, 0.131604, 0.206324, 0.333653, 0.547375, 0.90404", \
            "0.0295856, 0.0910856, 0.134142, 0.207672, 0.333982, 0.547435, 0.904056", \
            "0.0392648, 0.0981171, 0.139609, 0.211958, 0.336923, 0.54884, 0.904437", \
            "0.0554256, 0.11368, 0.151044, 0.219002, 0.340886, 0.55192, 0.906829", \
            "0.0760083, 0.142899, 0.177446, 0.23847, 0.353272, 0.558366, 0.910784" \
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
            "0.0827279, 0.155679, 0.199207, 0.27055, 0.389725, 0.588191, 0.918887", \
            "0.110516, 0.183256, 0.226864, 0.298281, 0.417509, 0.616008, 0.946731", \
            "0.134559, 0.208553, 0.252082, 0.323554, 0.442911, 0.641361, 0.972081", \
            "0.170878, 0.249462, 0.293465, 0.365009, 0.484185, 0.682767, 1.0135", \
            "0.220985, 0.308476, 0.352964, 0.424774, 0.544377, 0.742868, 1.07356", \
            "0.287994, 0.391862, 0.437813, 0.509944, 0.629426, 0.828243, 1.15925", \
            "0.377307, 0.505951, 0.557004, 0.63168, 0.752131, 0.951346, 1.2824" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109779, 0.177244, 0.213699, 0.271625, 0.367188, 0.525709, 0.789438", \
            "0.136601, 0.204037, 0.240491, 0.298443, 0.394046, 0.552605, 0.816327", \
            "0.164964, 0.232318, 0.268846, 0.326855, 0.422493, 0.581077, 0.844826", \
            "0.209857, 0.280315, 0.317379, 0.375564, 0.47124, 0.629843, 0.893616", \
            "0.269389, 0.345204, 0.382824, 0.441854, 0.538865, 0.697822, 0.961531", \
            "0.346605, 0.432579, 0.471118, 0.530206, 0.626593, 0.786219, 1.05179", \
            "0.445071, 0.548945, 0.590651, 0.651373, 0.748172, 0.907595, 1.17232" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255597, 0.107264, 0.168478, 0.271106, 0.443887, 0.732027, 1.21222", \
            "0.0255499, 0.107346, 0.168491, 0.271081, 0.443857, 0.732078, 1.21233", \
            "0.0277041, 0.107879, 0.168646, 0.271647, 0.443813, 0.732469, 1.21233", \
            "0.0341467, 0.111421, 0.170643, 0.271766, 0.444133, 0.731959, 1.21262", \
            "0.0448424, 0.116402, 0.173618, 0.273905, 0.445274, 0.732914, 1.21231", \
            "0.0619095, 0.128323, 0.181435, 0.278543, 0.447568, 0.734287, 1.21377", \
            "0.0839092, 0.15397, 0.201068, 0.290874, 0.455784, 0.740526, 1.21777" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257912, 0.0890178, 0.132978, 0.207668, 0.334794, 0.548333, 0.904958", \
            "0.0264666, 0.0889874, 0.133118, 0.207733, 0.334782, 0.54829, 0.904991", \
            "0.0262366, 0.0892228, 0.133128, 0.2077, 0.334856, 0.548357, 0.904958", \
            "0.0317178, 0.0921877, 0.135294, 0.208749, 0.33515, 0.548501, 0.904996", \
            "0.0403709, 0.0967994, 0.139259, 0.212995, 0.338629, 0.55064, 0.905579", \
            "0.05446, 0.106151, 0.145533, 0.216108, 0.341018, 0.554291, 0.909465", \
            "0.0737381, 0.126248, 0.160545, 0.226311, 0.346725, 0.556896, 0.91238" \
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
            "0.125186, 0.196351, 0.240223, 0.312025, 0.431664, 0.630572, 0.961663", \
            "0.156873, 0.228113, 0.271997, 0.343808, 0.463422, 0.662295, 0.993366", \
            "0.17896, 0.250328, 0.29421, 0.365994, 0.485716, 0.684474, 1.01561", \
            "0.209841, 0.280578, 0.324601, 0.396477, 0.516062, 0.714961, 1.04602", \
            "0.251459, 0.322704, 0.366571, 0.437982, 0.55695, 0.755804, 1.08688", \
            "0.304877, 0.376825, 0.420819, 0.492533, 0.611948, 0.810348, 1.14058", \
            "0.370333, 0.443757, 0.488119, 0.56027, 0.680189, 0.879193, 1.21009" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143299, 0.210608, 0.247065, 0.305026, 0.400616, 0.559179, 0.822923", \
            "0.175377, 0.242809, 0.279266, 0.337203, 0.432814, 0.591372, 0.855117", \
            "0.197869, 0.265305, 0.301788, 0.359723, 0.455296, 0.613845, 0.877577", \
            "0.230919, 0.297432, 0.333846, 0.391803, 0.487445, 0.645988, 0.909749", \
            "0.277502, 0.344219, 0.380344, 0.437748, 0.53252, 0.691045, 0.954863", \
            "0.340372, 0.407519, 0.443838, 0.501509, 0.596662, 0.75452, 1.01716", \
            "0.424647, 0.493594, 0.530176, 0.588051, 0.683427, 0.841608, 1.10478" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242367, 0.107868, 0.169392, 0.272147, 0.444895, 0.732845, 1.21304", \
            "0.0240021, 0.107892, 0.169343, 0.272467, 0.444838, 0.73314, 1.21323", \
            "0.0239043, 0.107818, 0.169382, 0.27224, 0.444992, 0.73294, 1.21301", \
            "0.0235951, 0.107861, 0.169552, 0.272371, 0.44523, 0.732931, 1.21384", \
            "0.0241514, 0.107985, 0.169337, 0.271203, 0.443926, 0.732516, 1.21319", \
            "0.0249709, 0.108278, 0.170002, 0.272897, 0.444068, 0.732131, 1.21195", \
            "0.027282, 0.109644, 0.171198, 0.27412, 0.445707, 0.735117, 1.2133" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255451, 0.0890228, 0.133194, 0.207719, 0.334801, 0.548335, 0.904988", \
            "0.0257372, 0.0890992, 0.133119, 0.207665, 0.33481, 0.548301, 0.904926", \
            "0.0261475, 0.0892086, 0.133078, 0.207677, 0.334776, 0.548336, 0.904945", \
            "0.0257352, 0.0885414, 0.132719, 0.207775, 0.334876, 0.54845, 0.904988", \
            "0.0258024, 0.0883625, 0.13187, 0.205998, 0.333624, 0.547602, 0.905252", \
            "0.0259126, 0.0889054, 0.132494, 0.206808, 0.333362, 0.546072, 0.903239", \
            "0.0285265, 0.0901674, 0.133421, 0.207545, 0.334082, 0.54718, 0.903411" \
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
            "0.0729803, 0.142099, 0.185508, 0.25683, 0.375995, 0.57448, 0.905109", \
            "0.102306, 0.171119, 0.214594, 0.286097, 0.405288, 0.603814, 0.934531", \
            "0.127407, 0.197732, 0.241099, 0.312554, 0.43189, 0.630409, 0.961196", \
            "0.162595, 0.236421, 0.280424, 0.352067, 0.471179, 0.669722, 1.00047", \
            "0.209493, 0.290375, 0.334135, 0.405858, 0.525747, 0.724303, 1.05496", \
            "0.270699, 0.365591, 0.40992, 0.481329, 0.600572, 0.799768, 1.13108", \
            "0.348939, 0.468152, 0.516679, 0.589558, 0.709663, 0.908768, 1.2401" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0785655, 0.143865, 0.17974, 0.237175, 0.332328, 0.490502, 0.753892", \
            "0.107885, 0.172887, 0.208837, 0.266345, 0.361551, 0.519751, 0.783173", \
            "0.132612, 0.199541, 0.235626, 0.293159, 0.388418, 0.546636, 0.810076", \
            "0.166592, 0.237406, 0.274698, 0.332962, 0.428206, 0.586364, 0.84978", \
            "0.210696, 0.288274, 0.325752, 0.384452, 0.481104, 0.640337, 0.903539", \
            "0.266527, 0.357194, 0.396234, 0.455279, 0.551277, 0.710454, 0.975626", \
            "0.335222, 0.44759, 0.491909, 0.554261, 0.651879, 0.811496, 1.07582" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0213788, 0.106155, 0.167884, 0.270954, 0.443883, 0.731977, 1.21209", \
            "0.021895, 0.10616, 0.168006, 0.271105, 0.443775, 0.732037, 1.21232", \
            "0.0251424, 0.106665, 0.168136, 0.271051, 0.443842, 0.732328, 1.21244", \
            "0.0312268, 0.10987, 0.170461, 0.272024, 0.444096, 0.731931, 1.21266", \
            "0.0414459, 0.113966, 0.172412, 0.274172, 0.445949, 0.733331, 1.21236", \
            "0.0562902, 0.12436, 0.178637, 0.276684, 0.449305, 0.735271, 1.21444", \
            "0.0780861, 0.149534, 0.197574, 0.28923, 0.455573, 0.740414, 1.21837" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023462, 0.0870591, 0.131403, 0.206236, 0.33363, 0.547322, 0.904063", \
            "0.0236394, 0.0870647, 0.13151, 0.206262, 0.333607, 0.547314, 0.904052", \
            "0.0270713, 0.0882775, 0.131938, 0.206397, 0.333752, 0.547342, 0.904039", \
            "0.0330597, 0.0928074, 0.135825, 0.209129, 0.334666, 0.547512, 0.90407", \
            "0.0428335, 0.0981918, 0.139646, 0.213043, 0.338892, 0.550521, 0.905327", \
            "0.057833, 0.110712, 0.148579, 0.217592, 0.341143, 0.554046, 0.909219", \
            "0.0808943, 0.137445, 0.171215, 0.234206, 0.351575, 0.559055, 0.912934" \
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
            "0.125186, 0.196351, 0.240223, 0.312025, 0.431664, 0.630572, 0.961663", \
            "0.156873, 0.228113, 0.271997, 0.343808, 0.463422, 0.662295, 0.993366", \
            "0.17896, 0.250328, 0.29421, 0.365994, 0.485716, 0.684474, 1.01561", \
            "0.209841, 0.280578, 0.324601, 0.396477, 0.516062, 0.714961, 1.04602", \
            "0.251459, 0.322704, 0.366571, 0.437982, 0.55695, 0.755804, 1.08688", \
            "0.304877, 0.376825, 0.420819, 0.492533, 0.611948, 0.810348, 1.14058", \
            "0.370333, 0.468152, 0.516679, 0.589558, 0.709663, 0.908768, 1.2401" \
          );
        }
        cell_fall (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143299, 0.210608, 0.247065, 0.305026, 0.400616, 0.559179, 0.822923", \
            "0.175377, 0.242809, 0.279266, 0.337203, 0.432814, 0.591372, 0.855117", \
            "0.197869, 0.265305, 0.301788, 0.359723, 0.455296, 0.613845, 0.877577", \
            "0.230919, 0.297432, 0.333846, 0.391803, 0.487445, 0.645988, 0.909749", \
            "0.277502, 0.344219, 0.380344, 0.437748, 0.53252, 0.691045, 0.954863", \
            "0.340372, 0.407519, 0.443838, 0.501509, 0.596662, 0.75452, 1.01716", \
            "0.424647, 0.493594, 0.530176, 0.588051, 0.683427, 0.841608, 1.10478" \
          );
        }
        rise_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242367, 0.107868, 0.169392, 0.272147, 0.444895, 0.732845, 1.21304", \
            "0.0240021, 0.107892, 0.169343, 0.272467, 0.444838, 0.73314, 1.21323", \
            "0.0251424, 0.107818, 0.169382, 0.27224, 0.444992, 0.73294, 1.21301", \
            "0.0312268, 0.10987, 0.170461, 0.272371, 0.44523, 0.732931, 1.21384", \
            "0.0414459, 0.113966, 0.172412, 0.274172, 0.445949, 0.733331, 1.21319", \
            "0.0562902, 0.12436, 0.178637, 0.276684, 0.449305, 0.735271, 1.21444", \
            "0.0780861, 0.149534, 0.197574, 0.28923, 0.455573, 0.740414, 1.21837" \
          );
        }
        fall_transition (redit_delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255451, 0.0890228, 0.133194, 0.207719, 0.334801, 0.548335, 0.904988", \
            "0.0257372, 0.0890992, 0.133119, 0.207665, 0.33481, 0.548301, 0.904926", \
            "0.0270713, 0.0892086, 0.133078, 0.207677, 0.334776, 0.548336, 0.904945", \
            "0.0330597, 0.0928074, 0.135825, 0.209129, 0.334876, 0.54845, 0.904988", \
            "0.0428335, 0.0981918, 0.139646, 0.213043, 0.338892, 0.550521, 0.905327", \
            "0.057833, 0.110712, 0.148579, 0.217592, 0.341143, 0.554046, 0.909219", \
            "0.0808943, 0.137445, 0.171215, 0.234206, 0.351575, 0.559055, 0.912934" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063438, 0.0067629, 0.00684618, 0.00690618, 0.0069456, 0.0069714, 0.0069798", \
            "0.00599408, 0.0063639, 0.00645576, 0.00653088, 0.006585, 0.006621, 0.0066348", \
            "0.00596487, 0.00625686, 0.00635076, 0.00643518, 0.0065034, 0.006552, 0.0065736", \
            "0.00620219, 0.00637542, 0.0064581, 0.00654474, 0.006624, 0.0066864, 0.0067158", \
            "0.00700128, 0.00701664, 0.00708186, 0.0071574, 0.0072366, 0.0073098, 0.0073392", \
            "0.00902333, 0.00881418, 0.00883986, 0.00889176, 0.0089646, 0.0090186, 0.0090186", \
            "0.0136008, 0.013041, 0.0130068, 0.0129912, 0.012879, 0.0129252, 0.0130926" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147216, 0.0152698, 0.0153318, 0.0153688, 0.0153899, 0.0154017, 0.0154083", \
            "0.0144053, 0.0149167, 0.0149934, 0.0150445, 0.015076, 0.0150944, 0.0151049", \
            "0.0143291, 0.0147897, 0.0148785, 0.0149431, 0.014986, 0.0150125, 0.0150285", \
            "0.014351, 0.0147212, 0.014821, 0.0149014, 0.0149597, 0.0149984, 0.0150226", \
            "0.0147548, 0.0149545, 0.0150535, 0.0151456, 0.0152203, 0.0152744, 0.0153105", \
            "0.0163486, 0.0162688, 0.0163407, 0.016426, 0.0165091, 0.016578, 0.0166288", \
            "0.0207248, 0.0202199, 0.0202301, 0.0202733, 0.0203367, 0.0204044, 0.0204644" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00419114, 0.00471798, 0.00477804, 0.00480906, 0.0048228, 0.0048276, 0.0048216", \
            "0.00378568, 0.00423402, 0.00431538, 0.00437112, 0.0044028, 0.0044196, 0.0044172", \
            "0.00367944, 0.00406338, 0.00415626, 0.0042273, 0.0042762, 0.0043044, 0.0043092", \
            "0.00375725, 0.0040371, 0.00412914, 0.0042132, 0.0042798, 0.0043248, 0.0043368", \
            "0.0043433, 0.00445206, 0.00453426, 0.0046197, 0.0046956, 0.004758, 0.0047724", \
            "0.00617374, 0.00604536, 0.0060918, 0.00615846, 0.00624, 0.006294, 0.0062826", \
            "0.0106109, 0.0101114, 0.0101034, 0.0101113, 0.010017, 0.0100536, 0.0102426" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143518, 0.014834, 0.0149039, 0.0149509, 0.014981, 0.0149996, 0.0150109", \
            "0.0140609, 0.0144976, 0.0145853, 0.01465, 0.0146939, 0.0147218, 0.014739", \
            "0.0140663, 0.0144415, 0.0145405, 0.014621, 0.0146796, 0.0147187, 0.0147436", \
            "0.0143653, 0.0146225, 0.0147229, 0.0148149, 0.0148891, 0.0149422, 0.0149775", \
            "0.0152617, 0.0153445, 0.0154314, 0.015524, 0.0156086, 0.0156757, 0.0157236", \
            "0.0174064, 0.0172367, 0.017291, 0.0173662, 0.0174487, 0.0175238, 0.0175834", \
            "0.0221348, 0.0215604, 0.0215529, 0.0215824, 0.0216383, 0.0217049, 0.0217687" \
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
            "0.0191028, 0.0194626, 0.0195361, 0.0196002, 0.0196524, 0.019692, 0.01971", \
            "0.0188717, 0.0192449, 0.0193229, 0.0193841, 0.0194316, 0.0194676, 0.019482", \
            "0.0188819, 0.0192694, 0.019351, 0.0194114, 0.0194556, 0.019488, 0.0194964", \
            "0.0191339, 0.0195205, 0.0196048, 0.0196699, 0.019716, 0.0197472, 0.0197496", \
            "0.0200149, 0.0203813, 0.0204708, 0.0205418, 0.0205932, 0.0206292, 0.0206172", \
            "0.0223122, 0.0226315, 0.0227201, 0.0227975, 0.0228624, 0.0228864, 0.0228384", \
            "0.0274894, 0.0277462, 0.0278333, 0.0279024, 0.0278376, 0.0278292, 0.0280104" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155162, 0.0159164, 0.0159994, 0.0160673, 0.0161188, 0.0161548, 0.0161786", \
            "0.0151211, 0.0155454, 0.01563, 0.0156965, 0.015746, 0.0157807, 0.0158039", \
            "0.015122, 0.015567, 0.0156512, 0.0157146, 0.0157604, 0.0157921, 0.0158134", \
            "0.0153887, 0.0158358, 0.0159194, 0.0159811, 0.0160243, 0.0160535, 0.0160728", \
            "0.0162824, 0.0167162, 0.0168022, 0.0168658, 0.0169097, 0.0169388, 0.0169578", \
            "0.0185479, 0.018948, 0.0190372, 0.0191059, 0.0191544, 0.0191864, 0.019207", \
            "0.0236744, 0.0240178, 0.0241109, 0.0241876, 0.0242446, 0.0242836, 0.0243088" \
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
            "0.00575158, 0.00627792, 0.0063408, 0.00637584, 0.0063948, 0.0064032, 0.0063984", \
            "0.00501365, 0.00542796, 0.00551724, 0.00558444, 0.005628, 0.0056544, 0.0056556", \
            "0.0050865, 0.00541992, 0.00551544, 0.00559728, 0.0056592, 0.0057, 0.0057096", \
            "0.00573211, 0.00595164, 0.0060402, 0.00612792, 0.006204, 0.0062592, 0.0062772", \
            "0.00759772, 0.00765996, 0.00773508, 0.00781764, 0.0078948, 0.0079632, 0.0079812", \
            "0.0121424, 0.0119695, 0.0120084, 0.0120689, 0.0121452, 0.0121968, 0.0121848", \
            "0.0222774, 0.0217097, 0.021696, 0.0216935, 0.0215712, 0.0216384, 0.0218388" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192632, 0.0198244, 0.0198797, 0.0199129, 0.0199326, 0.0199439, 0.0199505", \
            "0.0187146, 0.0191858, 0.019271, 0.0193313, 0.0193706, 0.0193948, 0.0194094", \
            "0.0188798, 0.0192798, 0.0193786, 0.0194561, 0.0195108, 0.0195464, 0.0195686", \
            "0.0196427, 0.019915, 0.0200166, 0.0201067, 0.0201773, 0.0202266, 0.020259", \
            "0.0216718, 0.0217582, 0.0218483, 0.0219409, 0.022023, 0.0220866, 0.0221312", \
            "0.0263963, 0.0261995, 0.0262586, 0.0263366, 0.026419, 0.0264919, 0.026549", \
            "0.0367777, 0.0361032, 0.0360988, 0.036132, 0.0361903, 0.0362572, 0.0363194" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124272, 0.0128702, 0.0129385, 0.012988, 0.0130236, 0.0130476, 0.0130542", \
            "0.0119427, 0.0123364, 0.0124201, 0.0124843, 0.0125298, 0.012561, 0.0125688", \
            "0.0119842, 0.0123446, 0.0124332, 0.0125044, 0.0125574, 0.012594, 0.012603", \
            "0.012433, 0.0127361, 0.0128225, 0.0128989, 0.01296, 0.0130032, 0.0130134", \
            "0.0138063, 0.0140206, 0.0141029, 0.0141797, 0.014244, 0.0142962, 0.0142992", \
            "0.0172273, 0.0173005, 0.0173642, 0.0174332, 0.0175038, 0.0175416, 0.0175116", \
            "0.0248834, 0.0247279, 0.0247646, 0.0247979, 0.0247044, 0.0247338, 0.0249246" \
          );
        }
        fall_power (redit_power_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173897, 0.0178704, 0.0179395, 0.0179901, 0.0180257, 0.0180493, 0.0180646", \
            "0.0169178, 0.0173656, 0.0174505, 0.0175139, 0.0175583, 0.0175877, 0.0176066", \
            "0.0170009, 0.0174234, 0.0175149, 0.0175853, 0.0176356, 0.0176693, 0.017691", \
            "0.0175157, 0.0178754, 0.017968, 0.0180439, 0.0181008, 0.01814, 0.0181659", \
            "0.0189771, 0.0192372, 0.0193252, 0.0194033, 0.0194663, 0.0195127, 0.0195445", \
            "0.0224721, 0.0225737, 0.0226479, 0.0227213, 0.0227867, 0.0228392, 0.022878", \
            "0.0302261, 0.0300605, 0.0301048, 0.0301598, 0.0302174, 0.0302704, 0.0303141" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00355569;
      rise_capacitance : 0.00355408;
      rise_capacitance_range (0.00266088, 0.00413786);
      fall_capacitance : 0.0035573;
      fall_capacitance_range (0.00278065, 0.00412337);
    }
    pin (A1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00359779;
      rise_capacitance : 0.00363307;
      rise_capacitance_range (0.00269606, 0.00428023);
      fall_capacitance : 0.00356251;
      fall_capacitance_range (0.00261709, 0.00422881);
    }
    pin (S) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00724651;
      rise_capacitance : 0.00719826;
      rise_capacitance_range (0.00536421, 0.00902533);
      fall_capacitance : 0.00729476;
      fall_capacitance_range (0.00556709, 0.00900867);
    }
  }
}
