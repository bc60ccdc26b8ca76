/* Liberty written by `python -m andrive.char`; do not edit. */
library (andrive_typ_3p3V_25C) {
  comment : "3.3 V thick-oxide cells for IHP SG13G2, characterised on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  voltage_map (VDD, 3.3);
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
  default_operating_conditions : typ_3p3V_25C;
  operating_conditions (typ_3p3V_25C) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  lu_table_template (delay_hvinv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
  }
  power_lut_template (energy_hvinv_1) {
    variable_1 : input_net_transition;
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
    variable_1 : input_net_transition;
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
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
  }
  cell (hvinv_1) {
    area : 9.6768;
    cell_leakage_power : 0.666654;
    leakage_power () {
      when : "!A";
      value : 0.433465;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.899844;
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
      capacitance : 0.0077832;
      rise_capacitance : 0.00778506;
      fall_capacitance : 0.00778133;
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
          values ("0.0388251, 0.0557025, 0.0882458, 0.152096, 0.247241, 0.342204, 0.468732, 0.626839", \
                  "0.0453155, 0.0619776, 0.094628, 0.158778, 0.254157, 0.349237, 0.475852, 0.634018", \
                  "0.0578958, 0.0745306, 0.106655, 0.170601, 0.265999, 0.361127, 0.487792, 0.646002", \
                  "0.0757287, 0.0978044, 0.133002, 0.195976, 0.290831, 0.385741, 0.512271, 0.670402", \
                  "0.116065, 0.146847, 0.196046, 0.274504, 0.370241, 0.463841, 0.589235, 0.746474", \
                  "0.185242, 0.229888, 0.299684, 0.40742, 0.537419, 0.648747, 0.778482, 0.93328", \
                  "0.286187, 0.347797, 0.443826, 0.590071, 0.761564, 0.906173, 1.07692, 1.26786");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0534544, 0.0864776, 0.152872, 0.285649, 0.484874, 0.684102, 0.949754, 1.28182", \
                  "0.0554993, 0.086873, 0.152855, 0.285658, 0.484862, 0.684108, 0.949756, 1.28182", \
                  "0.0663439, 0.0950357, 0.156597, 0.2857, 0.484864, 0.684108, 0.949756, 1.28182", \
                  "0.0921852, 0.117945, 0.174584, 0.29637, 0.487792, 0.684171, 0.949748, 1.28182", \
                  "0.146311, 0.182955, 0.246333, 0.356078, 0.532122, 0.71599, 0.967945, 1.28944", \
                  "0.254333, 0.303503, 0.383157, 0.517606, 0.688363, 0.856502, 1.0884, 1.388", \
                  "0.425118, 0.491985, 0.598765, 0.764762, 0.973377, 1.16035, 1.38539, 1.66444");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0371914, 0.0526234, 0.0823384, 0.140691, 0.227685, 0.314519, 0.430226, 0.574816", \
                  "0.0419305, 0.0572288, 0.0870775, 0.145681, 0.232848, 0.319774, 0.435547, 0.580182", \
                  "0.0502734, 0.0667759, 0.0962038, 0.15464, 0.241803, 0.328744, 0.444537, 0.589192", \
                  "0.0591638, 0.081042, 0.116016, 0.174151, 0.260796, 0.347504, 0.463134, 0.607674", \
                  "0.0708022, 0.101742, 0.151194, 0.229122, 0.32258, 0.40795, 0.52241, 0.666013", \
                  "0.0733896, 0.117664, 0.187693, 0.296464, 0.426529, 0.537228, 0.667173, 0.811706", \
                  "0.0521086, 0.112292, 0.207312, 0.353909, 0.527191, 0.673077, 0.843822, 1.0337");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0417865, 0.0691212, 0.123934, 0.233819, 0.398717, 0.563604, 0.783495, 1.05834", \
                  "0.0438157, 0.0697007, 0.123875, 0.233837, 0.398706, 0.563615, 0.783492, 1.05835", \
                  "0.0556407, 0.0787269, 0.128701, 0.234598, 0.398717, 0.563612, 0.783494, 1.05834", \
                  "0.0814987, 0.105772, 0.150263, 0.248246, 0.404257, 0.565054, 0.783494, 1.05834", \
                  "0.143455, 0.176447, 0.230669, 0.321447, 0.460398, 0.607819, 0.811814, 1.07375", \
                  "0.262682, 0.310985, 0.385444, 0.502264, 0.649387, 0.781738, 0.963515, 1.20123", \
                  "0.451852, 0.520684, 0.625393, 0.781431, 0.965424, 1.12546, 1.31949, 1.54207");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.068941, 0.070678, 0.072269, 0.073537, 0.074089, 0.07416, 0.07432, 0.0746", \
                  "0.06734, 0.068876, 0.070736, 0.072341, 0.073324, 0.07185, 0.07414, 0.07436", \
                  "0.069455, 0.069662, 0.070472, 0.071746, 0.072756, 0.07329, 0.07367, 0.074", \
                  "0.078239, 0.076518, 0.074974, 0.074116, 0.074025, 0.07412, 0.07424, 0.07437", \
                  "0.111013, 0.106375, 0.100274, 0.093339, 0.088061, 0.08517, 0.08288, 0.08116", \
                  "0.195086, 0.18719, 0.175323, 0.159434, 0.144318, 0.13419, 0.12479, 0.11671", \
                  "0.35653, 0.345878, 0.328634, 0.302886, 0.27574, 0.25587, 0.23569, 0.21667");
        }
        fall_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("-0.0233969, -0.0216017, -0.0201491, -0.0192249, -0.0187648, -0.018569, -0.0184343, -0.0183438", \
                  "-0.0250715, -0.0233763, -0.0215321, -0.0200351, -0.0192043, -0.0188314, -0.0185685, -0.018389", \
                  "-0.023141, -0.0226126, -0.0215966, -0.020396, -0.0195451, -0.0191087, -0.0187816, -0.0185509", \
                  "-0.0150871, -0.0163919, -0.0174548, -0.0179767, -0.0180842, -0.0180831, -0.0180644, -0.0180445", \
                  "0.0174958, 0.0131381, 0.00733293, 0.000915366, -0.00392516, -0.00663564, -0.00887303, -0.0106265", \
                  "0.101819, 0.0944562, 0.0830379, 0.0672735, 0.0523185, 0.0424596, 0.0333676, 0.02555", \
                  "0.263711, 0.253861, 0.237615, 0.212661, 0.185476, 0.165355, 0.145063, 0.126148");
        }
      }
    }
  }
  cell (hvinv_4) {
    area : 29.0304;
    cell_leakage_power : 2.6493;
    leakage_power () {
      when : "!A";
      value : 1.7037;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.59489;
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
      capacitance : 0.0278682;
      rise_capacitance : 0.0278863;
      fall_capacitance : 0.0278502;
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
          values ("0.0216919, 0.0350283, 0.0600596, 0.100323, 0.179818, 0.259018, 0.41721, 0.614838", \
                  "0.0289073, 0.0418516, 0.0665546, 0.106958, 0.186705, 0.266032, 0.424346, 0.622049", \
                  "0.0364266, 0.0538575, 0.0790933, 0.119038, 0.198645, 0.277981, 0.436339, 0.634078", \
                  "0.0488661, 0.0710246, 0.103611, 0.145233, 0.223938, 0.302906, 0.460971, 0.658568", \
                  "0.0775441, 0.10978, 0.155355, 0.213313, 0.304488, 0.382296, 0.538518, 0.734861", \
                  "0.129215, 0.176383, 0.242494, 0.324092, 0.449191, 0.553045, 0.72828, 0.922001", \
                  "0.209316, 0.274204, 0.365452, 0.477527, 0.646144, 0.782264, 1.01092, 1.25496");
        }
        rise_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0232304, 0.0478878, 0.0976726, 0.180651, 0.346644, 0.512668, 0.84474, 1.25982", \
                  "0.0292954, 0.0507154, 0.0979011, 0.180621, 0.346657, 0.512675, 0.844736, 1.25982", \
                  "0.0434179, 0.0618885, 0.105245, 0.183379, 0.34665, 0.512669, 0.844739, 1.25981", \
                  "0.0595411, 0.0864687, 0.127209, 0.199515, 0.354422, 0.515118, 0.844736, 1.25982", \
                  "0.104797, 0.139821, 0.194271, 0.268474, 0.408976, 0.557583, 0.867801, 1.26808", \
                  "0.196126, 0.245005, 0.318234, 0.413063, 0.572903, 0.711573, 0.995906, 1.36805", \
                  "0.359061, 0.412785, 0.512015, 0.637191, 0.831587, 1.00058, 1.29814, 1.64586");
        }
        cell_fall (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0212053, 0.0335156, 0.0563865, 0.0931827, 0.165861, 0.23828, 0.382942, 0.563677", \
                  "0.025806, 0.0384281, 0.0611547, 0.098095, 0.170988, 0.243507, 0.388269, 0.569059", \
                  "0.0291584, 0.0461832, 0.0706806, 0.107267, 0.18002, 0.252532, 0.3973, 0.578102", \
                  "0.0321089, 0.0542265, 0.0865372, 0.127499, 0.199429, 0.271578, 0.416023, 0.596646", \
                  "0.0323, 0.0642243, 0.110091, 0.168221, 0.258828, 0.333294, 0.475842, 0.655157", \
                  "0.0183835, 0.0643158, 0.129949, 0.212084, 0.338279, 0.441868, 0.616633, 0.801157", \
                  "-0.0222087, 0.0400925, 0.129328, 0.240651, 0.410257, 0.547901, 0.777837, 1.02068");
        }
        fall_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0170053, 0.0371355, 0.078374, 0.146998, 0.284358, 0.421796, 0.696629, 1.04021", \
                  "0.0225934, 0.0399187, 0.0789209, 0.146958, 0.284382, 0.421796, 0.696641, 1.0402", \
                  "0.0342226, 0.0524321, 0.0871212, 0.150733, 0.284553, 0.421792, 0.696635, 1.04021", \
                  "0.0535277, 0.0774105, 0.113208, 0.170318, 0.295484, 0.426696, 0.696787, 1.0402", \
                  "0.10308, 0.137744, 0.186772, 0.251343, 0.363125, 0.480888, 0.730678, 1.05641", \
                  "0.201511, 0.254089, 0.325613, 0.412638, 0.550077, 0.668567, 0.890996, 1.18552", \
                  "0.367972, 0.439461, 0.541296, 0.66273, 0.842283, 0.989193, 1.24522, 1.52781");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.220392, 0.231838, 0.241142, 0.24602, 0.24934, 0.25058, 0.25162, 0.25215", \
                  "0.223171, 0.227527, 0.234982, 0.24128, 0.24655, 0.24876, 0.25082, 0.25188", \
                  "0.241389, 0.237812, 0.237935, 0.2408, 0.245, 0.24723, 0.24949, 0.25081", \
                  "0.285287, 0.274477, 0.264097, 0.25735, 0.2538, 0.25298, 0.25281, 0.25301", \
                  "0.429258, 0.407696, 0.3803, 0.35318, 0.32422, 0.30865, 0.29212, 0.28185", \
                  "0.778026, 0.746142, 0.69944, 0.64518, 0.57576, 0.5301, 0.47128, 0.42693", \
                  "1.43444, 1.39378, 1.33053, 1.24976, 1.13374, 1.05026, 0.93155, 0.83033");
        }
        fall_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("-0.104236, -0.0930022, -0.0840748, -0.0793565, -0.0764726, -0.0754118, -0.0745229, -0.0740799", \
                  "-0.103367, -0.0984355, -0.0900802, -0.0835119, -0.0786663, -0.0767253, -0.0750334, -0.0741372", \
                  "-0.088009, -0.0889948, -0.0868334, -0.0832106, -0.0793646, -0.0774591, -0.0755785, -0.0745099", \
                  "-0.0459186, -0.0549338, -0.0630953, -0.0678313, -0.0703869, -0.0711509, -0.0717118, -0.0719904", \
                  "0.0972969, 0.0778179, 0.0519237, 0.0261007, -0.000725502, -0.015078, -0.0307277, -0.0409735", \
                  "0.446245, 0.417269, 0.373513, 0.320725, 0.251501, 0.206419, 0.149219, 0.106342", \
                  "1.10331, 1.06657, 1.00797, 0.931335, 0.817563, 0.733394, 0.613335, 0.51233");
        }
      }
    }
  }
  cell (hvbuf_4) {
    area : 38.7072;
    cell_leakage_power : 3.31584;
    leakage_power () {
      when : "!A";
      value : 4.02821;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.60348;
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
      capacitance : 0.00780915;
      rise_capacitance : 0.00780958;
      fall_capacitance : 0.00780873;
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
          values ("0.133903, 0.15358, 0.184068, 0.227378, 0.308183, 0.427326, 0.585682, 0.822964", \
                  "0.138698, 0.158349, 0.188817, 0.232117, 0.31292, 0.432067, 0.590427, 0.82771", \
                  "0.147868, 0.167529, 0.197977, 0.241234, 0.322022, 0.441173, 0.599544, 0.83684", \
                  "0.168332, 0.187908, 0.218183, 0.261262, 0.341907, 0.461021, 0.619396, 0.856705", \
                  "0.217663, 0.238683, 0.270115, 0.313583, 0.393757, 0.512277, 0.670321, 0.907442", \
                  "0.276899, 0.301102, 0.336035, 0.382349, 0.463357, 0.581279, 0.73883, 0.975383", \
                  "0.32679, 0.354991, 0.394877, 0.446277, 0.531585, 0.650841, 0.808566, 1.04483");
        }
        rise_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0530819, 0.0779292, 0.123868, 0.200687, 0.359942, 0.604738, 0.93471, 1.43191", \
                  "0.053235, 0.0779426, 0.123858, 0.200648, 0.359962, 0.604729, 0.934716, 1.43191", \
                  "0.0531661, 0.0779642, 0.123853, 0.200748, 0.359941, 0.604747, 0.934711, 1.43191", \
                  "0.0533289, 0.0781261, 0.124221, 0.201016, 0.360168, 0.604807, 0.934743, 1.43191", \
                  "0.0654239, 0.0897967, 0.134681, 0.208996, 0.364747, 0.606959, 0.935563, 1.4321", \
                  "0.0872906, 0.112296, 0.157945, 0.229717, 0.379726, 0.616163, 0.940608, 1.43459", \
                  "0.118323, 0.14443, 0.191554, 0.263969, 0.409552, 0.639275, 0.956874, 1.44491");
        }
        cell_fall (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.141133, 0.161695, 0.193171, 0.235912, 0.311711, 0.420919, 0.565571, 0.782401", \
                  "0.147632, 0.168175, 0.199621, 0.242349, 0.318151, 0.427366, 0.572018, 0.788849", \
                  "0.159696, 0.180195, 0.211579, 0.254275, 0.330067, 0.439288, 0.583952, 0.800792", \
                  "0.185833, 0.206284, 0.237548, 0.280116, 0.355847, 0.46506, 0.609735, 0.82659", \
                  "0.258891, 0.280247, 0.312136, 0.354956, 0.430265, 0.538985, 0.683331, 0.899967", \
                  "0.379072, 0.403093, 0.438079, 0.484103, 0.561285, 0.669955, 0.813917, 1.02982", \
                  "0.545279, 0.572799, 0.612483, 0.663543, 0.746226, 0.856594, 1.00015, 1.21538");
        }
        fall_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0535352, 0.0765182, 0.115658, 0.177753, 0.305626, 0.504265, 0.774579, 1.18419", \
                  "0.0533214, 0.0766444, 0.115519, 0.177747, 0.305649, 0.504242, 0.774597, 1.18419", \
                  "0.0535059, 0.0766721, 0.115637, 0.177781, 0.305683, 0.504255, 0.774597, 1.18419", \
                  "0.0533961, 0.0768209, 0.116012, 0.17814, 0.305855, 0.504363, 0.774639, 1.1842", \
                  "0.0654849, 0.0886812, 0.126854, 0.1865, 0.310986, 0.50685, 0.775722, 1.18458", \
                  "0.0884879, 0.11387, 0.153238, 0.211397, 0.330266, 0.519923, 0.783373, 1.18844", \
                  "0.12161, 0.150251, 0.192752, 0.252201, 0.366306, 0.547686, 0.803118, 1.20032");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.24165, 0.228008, 0.221493, 0.21996, 0.22097, 0.2224, 0.22344, 0.22422", \
                  "0.240379, 0.226731, 0.220169, 0.21858, 0.21959, 0.22103, 0.22208, 0.22287", \
                  "0.24045, 0.226757, 0.220025, 0.21821, 0.21912, 0.22062, 0.22177, 0.22266", \
                  "0.248189, 0.234076, 0.226161, 0.22295, 0.22284, 0.22412, 0.22534, 0.22636", \
                  "0.309856, 0.288509, 0.27316, 0.26286, 0.25593, 0.2533, 0.2526, 0.25258", \
                  "0.455841, 0.423388, 0.395536, 0.37511, 0.35652, 0.34513, 0.33887, 0.33503", \
                  "0.713773, 0.671647, 0.62586, 0.59255, 0.55926, 0.53494, 0.51894, 0.50726");
        }
        fall_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.326714, 0.313016, 0.304196, 0.30034, 0.298845, 0.298332, 0.298078, 0.298187", \
                  "0.325192, 0.31139, 0.302513, 0.298804, 0.297338, 0.293757, 0.296705, 0.296529", \
                  "0.32472, 0.310838, 0.301697, 0.297941, 0.296549, 0.296169, 0.29602, 0.295919", \
                  "0.330762, 0.316396, 0.306307, 0.301603, 0.299743, 0.29941, 0.299418, 0.299479", \
                  "0.387943, 0.368646, 0.351455, 0.340001, 0.331957, 0.328196, 0.326448, 0.325466", \
                  "0.528344, 0.501597, 0.47306, 0.45063, 0.430597, 0.41825, 0.411155, 0.406413", \
                  "0.780564, 0.746809, 0.705331, 0.668933, 0.632732, 0.606758, 0.589701, 0.577045");
        }
      }
    }
  }
  cell (hvtap) {
    area : 6.4512;
    is_physical_only : true;
    cell_leakage_power : 0;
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
    cell_leakage_power : -5.61726e-05;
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
    is_physical_only : true;
    cell_leakage_power : 0;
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
