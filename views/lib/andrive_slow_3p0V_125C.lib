/* Liberty written by `python -m andrive.char`; do not edit. */
library (andrive_slow_3p0V_125C) {
  comment : "3.3 V thick-oxide cells for IHP SG13G2, characterised on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 1.2;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  default_operating_conditions : slow_3p0V_125C;
  operating_conditions (slow_3p0V_125C) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  lu_table_template (delay_hvinv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
  }
  power_lut_template (energy_hvinv_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
  }
  lu_table_template (delay_hvinv_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
  }
  power_lut_template (energy_hvinv_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
  }
  lu_table_template (delay_hvbuf_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
  }
  power_lut_template (energy_hvbuf_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
  }
  cell (hvinv_1) {
    area : 9.6768;
    cell_leakage_power : 82.2128;
    leakage_power () {
      when : "!A";
      value : 28.5589;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 135.867;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00750918;
      rise_capacitance : 0.00751307;
      fall_capacitance : 0.0075053;
      max_transition : 1.2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.092;
      max_transition : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0586327, 0.0845021, 0.134608, 0.233469, 0.381124, 0.528607, 0.72517, 0.970826", \
                  "0.06408, 0.0901804, 0.140755, 0.240069, 0.387993, 0.535601, 0.732251, 0.977965", \
                  "0.0758084, 0.101399, 0.151871, 0.251395, 0.399539, 0.547269, 0.744015, 0.989798", \
                  "0.0968584, 0.126578, 0.17617, 0.27524, 0.423305, 0.571055, 0.76784, 1.01366", \
                  "0.137814, 0.179292, 0.246434, 0.351581, 0.498216, 0.645223, 0.841464, 1.08691", \
                  "0.203614, 0.262004, 0.354742, 0.500944, 0.677179, 0.8264, 1.02067, 1.26426", \
                  "0.291483, 0.371121, 0.496389, 0.689941, 0.921285, 1.11869, 1.35001, 1.6043");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0849831, 0.137082, 0.24142, 0.450217, 0.763472, 1.07674, 1.49444, 2.01656", \
                  "0.0848306, 0.137062, 0.241417, 0.450224, 0.763474, 1.07674, 1.49444, 2.01656", \
                  "0.0925427, 0.140662, 0.241428, 0.450224, 0.763472, 1.07674, 1.49444, 2.01655", \
                  "0.116437, 0.16017, 0.254392, 0.453595, 0.763467, 1.07674, 1.49444, 2.01656", \
                  "0.180465, 0.233336, 0.319664, 0.501615, 0.791104, 1.09045, 1.49813, 2.01656", \
                  "0.295952, 0.362284, 0.475147, 0.663761, 0.929139, 1.20585, 1.58739, 2.07731", \
                  "0.477856, 0.566213, 0.707576, 0.938817, 1.2364, 1.50092, 1.85658, 2.31383");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0525036, 0.0741644, 0.116155, 0.198961, 0.322622, 0.446122, 0.610719, 0.816422", \
                  "0.0575551, 0.079438, 0.121843, 0.20505, 0.328939, 0.45255, 0.617224, 0.822979", \
                  "0.0682438, 0.0897872, 0.132153, 0.215534, 0.339601, 0.463309, 0.628059, 0.833868", \
                  "0.0850446, 0.111763, 0.154661, 0.237642, 0.361606, 0.4853, 0.650054, 0.855875", \
                  "0.111887, 0.150973, 0.212983, 0.308546, 0.431169, 0.554092, 0.718251, 0.923632", \
                  "0.142032, 0.198309, 0.287137, 0.424493, 0.586916, 0.722354, 0.884995, 1.08839", \
                  "0.163469, 0.240599, 0.361905, 0.548262, 0.767536, 0.95131, 1.16482, 1.39878");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0623564, 0.102606, 0.183345, 0.344928, 0.587307, 0.829714, 1.15293, 1.55696", \
                  "0.0622919, 0.102668, 0.183378, 0.344902, 0.587313, 0.829719, 1.15294, 1.55696", \
                  "0.069614, 0.106527, 0.18413, 0.344915, 0.58731, 0.82972, 1.15294, 1.55696", \
                  "0.0958386, 0.12778, 0.198499, 0.35032, 0.587571, 0.82972, 1.15294, 1.55696", \
                  "0.162489, 0.204759, 0.2736, 0.406882, 0.623974, 0.851061, 1.16207, 1.55866", \
                  "0.286643, 0.34655, 0.441077, 0.592539, 0.787158, 0.99009, 1.27398, 1.64248", \
                  "0.478912, 0.563694, 0.693147, 0.890191, 1.1291, 1.33592, 1.59295, 1.92648");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0571629, 0.0582299, 0.0591028, 0.0597867, 0.0600446, 0.0600134, 0.0600892, 0.060269", \
                  "0.0553139, 0.0567359, 0.0581068, 0.0590667, 0.0595986, 0.0582694, 0.0600392, 0.060149", \
                  "0.0548935, 0.0558628, 0.0571338, 0.0583567, 0.0591066, 0.0594604, 0.0596892, 0.059889", \
                  "0.0574899, 0.0572888, 0.0575578, 0.0582327, 0.0588845, 0.0592434, 0.0595092, 0.0597189", \
                  "0.0707188, 0.0684358, 0.0658347, 0.0635156, 0.0622185, 0.0616633, 0.0612891, 0.0610489", \
                  "0.107816, 0.103, 0.0963416, 0.0882865, 0.0815283, 0.0775142, 0.074129, 0.0714487", \
                  "0.181374, 0.174205, 0.16324, 0.148212, 0.133675, 0.123769, 0.114389, 0.106168");
        }
        fall_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("-0.0167104, -0.0155154, -0.0146099, -0.0140822, -0.0138325, -0.0137277, -0.0136557, -0.0136073", \
                  "-0.0183315, -0.0169729, -0.0156367, -0.0146448, -0.0141271, -0.013902, -0.0137457, -0.0136401", \
                  "-0.0191067, -0.0180274, -0.0166601, -0.0153911, -0.0146396, -0.0142918, -0.0140423, -0.0138698", \
                  "-0.016899, -0.0167959, -0.016268, -0.0154464, -0.0147977, -0.0144547, -0.0141917, -0.0140017", \
                  "-0.00372589, -0.00571481, -0.00794866, -0.00988624, -0.0110244, -0.0115657, -0.0119726, -0.0122717", \
                  "0.0339094, 0.0296277, 0.023441, 0.0157833, 0.00935092, 0.00548784, 0.00215249, -0.000561011", \
                  "0.108184, 0.101975, 0.0921234, 0.0779527, 0.0637974, 0.0540794, 0.0448515, 0.0367134");
        }
      }
    }
  }
  cell (hvinv_4) {
    area : 29.0304;
    cell_leakage_power : 326.324;
    leakage_power () {
      when : "!A";
      value : 113.425;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 539.223;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0267028;
      rise_capacitance : 0.0267168;
      fall_capacitance : 0.0266887;
      max_transition : 1.2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.375;
      max_transition : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.031453, 0.0523456, 0.0907293, 0.152892, 0.276133, 0.399091, 0.644821, 0.951887", \
                  "0.0378974, 0.0580755, 0.0967439, 0.159329, 0.282939, 0.40605, 0.651914, 0.959051", \
                  "0.0473332, 0.0700929, 0.108128, 0.170681, 0.294481, 0.417717, 0.663711, 0.970925", \
                  "0.0594897, 0.0896463, 0.133233, 0.195034, 0.318468, 0.44164, 0.687632, 0.99487", \
                  "0.0862565, 0.128614, 0.190121, 0.269095, 0.394539, 0.516702, 0.761675, 1.06833", \
                  "0.130118, 0.191086, 0.277778, 0.386841, 0.55727, 0.697333, 0.941881, 1.24605", \
                  "0.191321, 0.274776, 0.393034, 0.539847, 0.76434, 0.948757, 1.26036, 1.58641");
        }
        rise_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0367069, 0.0757104, 0.153951, 0.284427, 0.545467, 0.806524, 1.32865, 1.9813", \
                  "0.0395198, 0.075624, 0.153898, 0.284433, 0.545472, 0.806529, 1.32865, 1.9813", \
                  "0.0524571, 0.0846759, 0.157033, 0.2844, 0.545469, 0.806528, 1.32865, 1.9813", \
                  "0.0746775, 0.109369, 0.17532, 0.294961, 0.547002, 0.806523, 1.32865, 1.9813", \
                  "0.12164, 0.170129, 0.248611, 0.356236, 0.588419, 0.832074, 1.33559, 1.9813", \
                  "0.216604, 0.282886, 0.381824, 0.517364, 0.743213, 0.966805, 1.43485, 2.04415", \
                  "0.371425, 0.45999, 0.591608, 0.758926, 1.03405, 1.27384, 1.71453, 2.2828");
        }
        cell_fall (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0294641, 0.046872, 0.0790807, 0.131177, 0.234408, 0.337387, 0.543158, 0.800285", \
                  "0.0350118, 0.0521074, 0.0845999, 0.137099, 0.240663, 0.34377, 0.549667, 0.80686", \
                  "0.0425314, 0.0630642, 0.0950764, 0.147583, 0.251308, 0.354519, 0.56052, 0.817776", \
                  "0.0504258, 0.0782256, 0.117792, 0.170114, 0.273501, 0.376631, 0.582591, 0.839839", \
                  "0.0622127, 0.102697, 0.160738, 0.233417, 0.344176, 0.446272, 0.651162, 0.907757", \
                  "0.0705458, 0.129372, 0.21304, 0.317244, 0.476319, 0.605194, 0.818913, 1.07283", \
                  "0.0659695, 0.146609, 0.261281, 0.403453, 0.618901, 0.792955, 1.0819, 1.38223");
        }
        fall_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0251203, 0.0552173, 0.115809, 0.216726, 0.418728, 0.620729, 1.02475, 1.52979", \
                  "0.0273833, 0.055587, 0.115747, 0.216746, 0.418719, 0.620729, 1.02475, 1.52978", \
                  "0.0401556, 0.0640199, 0.11927, 0.217116, 0.418726, 0.620726, 1.02474, 1.52978", \
                  "0.0603508, 0.0907751, 0.139299, 0.229494, 0.422005, 0.62085, 1.02475, 1.52978", \
                  "0.111407, 0.154696, 0.217555, 0.300475, 0.471923, 0.65524, 1.03813, 1.53188", \
                  "0.210517, 0.275354, 0.364368, 0.47581, 0.653272, 0.815074, 1.16046, 1.61774", \
                  "0.370888, 0.462508, 0.588434, 0.739255, 0.968271, 1.15962, 1.49072, 1.90419");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.181205, 0.190571, 0.19638, 0.198799, 0.200409, 0.200978, 0.201447, 0.201686", \
                  "0.177654, 0.184323, 0.191304, 0.195719, 0.198809, 0.199998, 0.201127, 0.201646", \
                  "0.182319, 0.184038, 0.188444, 0.192869, 0.196789, 0.198458, 0.199967, 0.200796", \
                  "0.199839, 0.195834, 0.194064, 0.194749, 0.196879, 0.198168, 0.199597, 0.200506", \
                  "0.263025, 0.250585, 0.236893, 0.225519, 0.216078, 0.212068, 0.208517, 0.206666", \
                  "0.422186, 0.400918, 0.372365, 0.342458, 0.308168, 0.288137, 0.265226, 0.249885", \
                  "0.725745, 0.696863, 0.654277, 0.603777, 0.537707, 0.493646, 0.435765, 0.391024");
        }
        fall_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("-0.0766499, -0.0681586, -0.0620773, -0.059206, -0.057618, -0.0570374, -0.0565614, -0.0563165", \
                  "-0.0817921, -0.0739622, -0.0668869, -0.0622635, -0.0591361, -0.0579399, -0.0569213, -0.0563902", \
                  "-0.0790566, -0.0757684, -0.0703479, -0.065415, -0.0612857, -0.0595448, -0.0579903, -0.0571517", \
                  "-0.0630694, -0.0654151, -0.0654917, -0.0636731, -0.0610684, -0.0596609, -0.0582446, -0.057419", \
                  "-8.90581e-05, -0.0105767, -0.0226384, -0.0324723, -0.0405739, -0.0441769, -0.0476644, -0.0497554", \
                  "0.159825, 0.141865, 0.116314, 0.0881703, 0.0554024, 0.0362356, 0.0139832, -0.00140642", \
                  "0.46449, 0.440461, 0.403443, 0.357444, 0.294222, 0.251099, 0.194171, 0.149892");
        }
      }
    }
  }
  cell (hvbuf_4) {
    area : 38.7072;
    cell_leakage_power : 408.536;
    leakage_power () {
      when : "!A";
      value : 567.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 249.292;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00753675;
      rise_capacitance : 0.0075403;
      fall_capacitance : 0.0075332;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.421;
      max_transition : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.185323, 0.215774, 0.263059, 0.330403, 0.456128, 0.641352, 0.887459, 1.25619", \
                  "0.191004, 0.221446, 0.268719, 0.336071, 0.461798, 0.647025, 0.893132, 1.26187", \
                  "0.201354, 0.231782, 0.279026, 0.346352, 0.472079, 0.657315, 0.90343, 1.27217", \
                  "0.223928, 0.254327, 0.301472, 0.368701, 0.4944, 0.679662, 0.925808, 1.29458", \
                  "0.291438, 0.322363, 0.369415, 0.436174, 0.561318, 0.746298, 0.992347, 1.36109", \
                  "0.38819, 0.423112, 0.47486, 0.544685, 0.670517, 0.855033, 1.10042, 1.46872", \
                  "0.492463, 0.532383, 0.590294, 0.666131, 0.79542, 0.979942, 1.22487, 1.59285");
        }
        rise_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0772592, 0.116752, 0.189581, 0.311679, 0.563525, 0.949271, 1.46848, 2.25039", \
                  "0.0772075, 0.11683, 0.189556, 0.311662, 0.563539, 0.94926, 1.46848, 2.25039", \
                  "0.0771714, 0.116817, 0.189547, 0.311689, 0.563547, 0.94927, 1.46848, 2.25039", \
                  "0.0771656, 0.116871, 0.189697, 0.311829, 0.563611, 0.949293, 1.46849, 2.25039", \
                  "0.0857263, 0.124411, 0.195743, 0.3158, 0.565427, 0.950017, 1.46874, 2.25044", \
                  "0.110831, 0.151105, 0.2227, 0.338325, 0.580241, 0.95799, 1.47264, 2.25206", \
                  "0.145436, 0.187422, 0.261458, 0.375155, 0.608915, 0.977289, 1.48419, 2.25809");
        }
        cell_fall (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.214865, 0.245634, 0.292121, 0.354589, 0.464173, 0.620482, 0.826665, 1.13537", \
                  "0.221074, 0.251838, 0.298334, 0.360806, 0.470398, 0.626713, 0.832895, 1.1416", \
                  "0.232286, 0.26301, 0.309466, 0.371921, 0.481514, 0.637834, 0.844023, 1.15274", \
                  "0.256561, 0.287245, 0.333598, 0.395991, 0.505575, 0.661914, 0.868125, 1.17686", \
                  "0.332824, 0.363225, 0.409087, 0.47108, 0.580353, 0.736542, 0.942688, 1.2514", \
                  "0.461942, 0.495902, 0.545557, 0.610663, 0.721573, 0.877864, 1.0834, 1.39158", \
                  "0.629972, 0.668275, 0.72334, 0.793936, 0.908663, 1.06543, 1.27083, 1.57921");
        }
        fall_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0793313, 0.114382, 0.172926, 0.265542, 0.454309, 0.746307, 1.14322, 1.74466", \
                  "0.0792636, 0.114252, 0.172915, 0.265499, 0.454298, 0.746305, 1.14322, 1.74466", \
                  "0.0792576, 0.114262, 0.172942, 0.26552, 0.454309, 0.746312, 1.14322, 1.74466", \
                  "0.079389, 0.114404, 0.173058, 0.265707, 0.454402, 0.746335, 1.14323, 1.74466", \
                  "0.0847022, 0.119206, 0.177075, 0.268566, 0.456091, 0.747198, 1.14364, 1.74482", \
                  "0.110378, 0.147126, 0.20519, 0.293382, 0.473889, 0.75819, 1.14988, 1.74787", \
                  "0.145205, 0.185276, 0.245869, 0.33245, 0.505263, 0.780788, 1.16472, 1.75643");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.183615, 0.176525, 0.174267, 0.175019, 0.176928, 0.178397, 0.179326, 0.179974", \
                  "0.182706, 0.175589, 0.173307, 0.174059, 0.175978, 0.177467, 0.178396, 0.179034", \
                  "0.181647, 0.174521, 0.172157, 0.172839, 0.174758, 0.176287, 0.177246, 0.177924", \
                  "0.182407, 0.175173, 0.172438, 0.172739, 0.174578, 0.176217, 0.177306, 0.178094", \
                  "0.204531, 0.194318, 0.187823, 0.184748, 0.184078, 0.184767, 0.185586, 0.186324", \
                  "0.272378, 0.254326, 0.240676, 0.231238, 0.224307, 0.221166, 0.219975, 0.219543", \
                  "0.394874, 0.368483, 0.345141, 0.328016, 0.312446, 0.302765, 0.297314, 0.293852");
        }
        fall_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.254088, 0.244951, 0.239749, 0.238116, 0.238184, 0.238538, 0.238784, 0.23919", \
                  "0.253008, 0.243852, 0.238641, 0.237167, 0.237254, 0.235116, 0.23796, 0.238119", \
                  "0.252036, 0.242815, 0.237527, 0.236106, 0.236257, 0.236652, 0.236922, 0.237102", \
                  "0.252458, 0.243071, 0.237482, 0.23581, 0.235939, 0.236462, 0.236851, 0.23713", \
                  "0.269704, 0.258568, 0.250134, 0.245892, 0.24419, 0.244081, 0.244313, 0.244604", \
                  "0.334301, 0.317838, 0.30233, 0.291535, 0.28348, 0.279501, 0.277637, 0.27659", \
                  "0.450939, 0.429184, 0.405512, 0.386657, 0.369681, 0.359037, 0.352854, 0.348718");
        }
      }
    }
  }
  cell (hvtap) {
    area : 6.4512;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_physical_only : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (hvtie) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hvfill_1) {
    area : 3.2256;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    is_physical_only : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
