/* Liberty written by `python -m andrive.char`; do not edit. */
library (andrive_fast_3p6V_m40C) {
  comment : "3.3 V thick-oxide cells for IHP SG13G2, characterised on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.6;
  nom_temperature : -40;
  voltage_map (VDD, 3.6);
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
  default_operating_conditions : fast_3p6V_m40C;
  operating_conditions (fast_3p6V_m40C) {
    process : 1;
    voltage : 3.6;
    temperature : -40;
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
    cell_leakage_power : 2.56745;
    leakage_power () {
      when : "!A";
      value : 0.0370562;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 5.09785;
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
      capacitance : 0.00815967;
      rise_capacitance : 0.00816697;
      fall_capacitance : 0.00815236;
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
          values ("0.0279251, 0.0395438, 0.0620554, 0.106058, 0.171495, 0.23675, 0.323664, 0.432252", \
                  "0.0352859, 0.0464576, 0.0686728, 0.112725, 0.178273, 0.243605, 0.330584, 0.439217", \
                  "0.046358, 0.0596817, 0.0814831, 0.124924, 0.190213, 0.255456, 0.342388, 0.450997", \
                  "0.063289, 0.0801078, 0.10741, 0.151471, 0.215798, 0.280524, 0.367057, 0.475384", \
                  "0.101602, 0.126325, 0.164813, 0.224628, 0.297661, 0.361329, 0.446208, 0.553063", \
                  "0.168906, 0.205511, 0.262167, 0.347843, 0.447964, 0.532825, 0.633657, 0.745875", \
                  "0.270701, 0.321542, 0.400417, 0.519438, 0.656845, 0.77044, 0.901757, 1.04705");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0363366, 0.0589205, 0.104116, 0.194576, 0.330329, 0.466116, 0.647143, 0.873449", \
                  "0.0409335, 0.0612894, 0.104541, 0.194571, 0.330345, 0.466111, 0.647146, 0.873444", \
                  "0.0533429, 0.0716402, 0.11167, 0.197122, 0.330322, 0.466114, 0.647142, 0.873446", \
                  "0.075893, 0.0971808, 0.133289, 0.212581, 0.339166, 0.469914, 0.64773, 0.873447", \
                  "0.130838, 0.157763, 0.203535, 0.280947, 0.395346, 0.515517, 0.681607, 0.895126", \
                  "0.237367, 0.276456, 0.338518, 0.436014, 0.562513, 0.675129, 0.826308, 1.02151", \
                  "0.416916, 0.463836, 0.548626, 0.680016, 0.834179, 0.969041, 1.13624, 1.32732");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.029126, 0.0412649, 0.0645982, 0.110286, 0.178257, 0.246062, 0.336391, 0.449252", \
                  "0.0337276, 0.0454203, 0.0685542, 0.11426, 0.182312, 0.250171, 0.340542, 0.453434", \
                  "0.039138, 0.053434, 0.0768353, 0.12199, 0.189767, 0.257518, 0.347816, 0.460661", \
                  "0.0443323, 0.0625283, 0.0921432, 0.13964, 0.206402, 0.273604, 0.36347, 0.475993", \
                  "0.0484946, 0.0740764, 0.114993, 0.17985, 0.259429, 0.328018, 0.415955, 0.52681", \
                  "0.038135, 0.0745323, 0.132309, 0.222255, 0.330031, 0.422169, 0.531725, 0.655073", \
                  "-0.00194836, 0.0471742, 0.12513, 0.245902, 0.389102, 0.509897, 0.651442, 0.809131");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0316607, 0.0523791, 0.0941746, 0.177863, 0.303476, 0.429127, 0.596667, 0.80611", \
                  "0.036058, 0.0547919, 0.0947406, 0.177861, 0.303482, 0.429122, 0.596668, 0.806112", \
                  "0.0507142, 0.0670335, 0.103174, 0.181303, 0.303844, 0.429134, 0.596678, 0.806113", \
                  "0.0750994, 0.0953247, 0.12971, 0.200616, 0.31552, 0.43515, 0.598476, 0.806099", \
                  "0.137968, 0.165716, 0.210193, 0.284597, 0.386009, 0.493326, 0.64313, 0.837158", \
                  "0.260949, 0.302657, 0.366214, 0.462997, 0.582537, 0.690102, 0.824489, 0.997186", \
                  "0.462061, 0.520607, 0.610917, 0.744768, 0.898804, 1.02908, 1.18632, 1.36877");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.083489, 0.085781, 0.088175, 0.090229, 0.091222, 0.09146, 0.09177, 0.09217", \
                  "0.084393, 0.085277, 0.086911, 0.088782, 0.090146, 0.08863, 0.09146, 0.09181", \
                  "0.092667, 0.091261, 0.090363, 0.090353, 0.09083, 0.09123, 0.09151, 0.09182", \
                  "0.114186, 0.1103, 0.105554, 0.100938, 0.09805, 0.09668, 0.09567, 0.09499", \
                  "0.186328, 0.178643, 0.167564, 0.15338, 0.14063, 0.13258, 0.12545, 0.11958", \
                  "0.36324, 0.351856, 0.333557, 0.306756, 0.27909, 0.25908, 0.23903, 0.22045", \
                  "0.697527, 0.6831, 0.658805, 0.62004, 0.57567, 0.54125, 0.50474, 0.46855");
        }
        fall_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("-0.0316022, -0.0293003, -0.0271814, -0.0256739, -0.0248973, -0.024561, -0.0243282, -0.0241713", \
                  "-0.0308473, -0.0297601, -0.0280539, -0.0262822, -0.0251725, -0.0246503, -0.0242738, -0.0240132", \
                  "-0.023965, -0.0248061, -0.0251536, -0.0249527, -0.0246061, -0.0243768, -0.0241787, -0.0240269", \
                  "-0.00350736, -0.00714282, -0.0113646, -0.0153019, -0.0178552, -0.0191551, -0.0201641, -0.0209154", \
                  "0.0679751, 0.0603253, 0.0490624, 0.0347563, 0.0223538, 0.0147121, 0.0080024, 0.00247932", \
                  "0.244572, 0.233174, 0.214661, 0.186967, 0.157971, 0.137277, 0.117008, 0.098629", \
                  "0.578849, 0.564364, 0.539812, 0.500313, 0.45434, 0.418035, 0.379343, 0.341341");
        }
      }
    }
  }
  cell (hvinv_4) {
    area : 29.0304;
    cell_leakage_power : 10.2686;
    leakage_power () {
      when : "!A";
      value : 0.145702;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 20.3915;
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
      capacitance : 0.0293176;
      rise_capacitance : 0.0293061;
      fall_capacitance : 0.0293292;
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
          values ("0.0163528, 0.0254493, 0.0427335, 0.0705062, 0.125228, 0.179669, 0.288347, 0.424077", \
                  "0.0228665, 0.0330988, 0.0496778, 0.0772797, 0.132041, 0.186544, 0.295296, 0.431077", \
                  "0.0302706, 0.043531, 0.0630957, 0.0899699, 0.144229, 0.198557, 0.307183, 0.442909", \
                  "0.0423299, 0.0598513, 0.0847398, 0.116904, 0.170503, 0.224154, 0.332079, 0.467389", \
                  "0.0704421, 0.0967459, 0.133282, 0.178239, 0.248053, 0.306271, 0.411959, 0.545289", \
                  "0.123042, 0.161937, 0.21605, 0.282005, 0.380586, 0.460051, 0.594654, 0.738252", \
                  "0.207595, 0.261197, 0.336394, 0.428233, 0.564883, 0.673455, 0.851518, 1.03743");
        }
        rise_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0167287, 0.0327584, 0.0665881, 0.123177, 0.236282, 0.349417, 0.575723, 0.85859", \
                  "0.0245983, 0.0377576, 0.0688126, 0.123286, 0.236283, 0.349432, 0.575711, 0.858594", \
                  "0.0359931, 0.0508463, 0.0783566, 0.129446, 0.237712, 0.349418, 0.575713, 0.858591", \
                  "0.0531051, 0.0722814, 0.103006, 0.14955, 0.250924, 0.357449, 0.577266, 0.858593", \
                  "0.0989588, 0.125922, 0.166083, 0.221212, 0.315412, 0.412047, 0.615525, 0.881049", \
                  "0.197973, 0.230393, 0.288362, 0.361057, 0.476571, 0.578961, 0.766202, 1.00862", \
                  "0.397303, 0.410256, 0.479571, 0.579658, 0.730985, 0.853867, 1.07188, 1.3151");
        }
        cell_fall (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0168794, 0.02643, 0.0443715, 0.0732313, 0.130061, 0.186628, 0.299567, 0.440644", \
                  "0.020043, 0.0312105, 0.0485686, 0.0772807, 0.134136, 0.190746, 0.303738, 0.444848", \
                  "0.0215652, 0.0358985, 0.0570098, 0.0854595, 0.141828, 0.198248, 0.311085, 0.452114", \
                  "0.022269, 0.0405041, 0.0673997, 0.102291, 0.159172, 0.214872, 0.326955, 0.467518", \
                  "0.0170821, 0.0433523, 0.0812181, 0.129333, 0.205142, 0.268762, 0.380238, 0.518539", \
                  "-0.00642876, 0.0310476, 0.08496, 0.152719, 0.257121, 0.343007, 0.489123, 0.64649", \
                  "-0.0615468, -0.01128, 0.0614755, 0.152846, 0.292686, 0.406486, 0.596963, 0.798541");
        }
        fall_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0129552, 0.0283986, 0.0595872, 0.111865, 0.216522, 0.32121, 0.53063, 0.792417", \
                  "0.0217602, 0.033681, 0.0615998, 0.112194, 0.216517, 0.321204, 0.530635, 0.792421", \
                  "0.0322595, 0.0480567, 0.0732618, 0.119347, 0.218636, 0.321424, 0.530641, 0.792428", \
                  "0.0521238, 0.0717453, 0.101886, 0.14417, 0.235309, 0.332295, 0.533795, 0.792431", \
                  "0.10365, 0.133285, 0.174425, 0.227154, 0.31552, 0.401001, 0.583498, 0.824407", \
                  "0.209452, 0.25374, 0.315314, 0.389204, 0.501946, 0.598397, 0.771607, 0.98585", \
                  "0.397389, 0.451921, 0.538636, 0.643293, 0.796395, 0.918434, 1.12605, 1.35734");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.270053, 0.282533, 0.294854, 0.30264, 0.30838, 0.31064, 0.31258, 0.3136", \
                  "0.290664, 0.289126, 0.293096, 0.29875, 0.30506, 0.30813, 0.31147, 0.3131", \
                  "0.334912, 0.324524, 0.315476, 0.3115, 0.31104, 0.31174, 0.31295, 0.3139", \
                  "0.431872, 0.412096, 0.38914, 0.3683, 0.34952, 0.34074, 0.33246, 0.3278", \
                  "0.7351, 0.703116, 0.65775, 0.60767, 0.54647, 0.50832, 0.46197, 0.4291", \
                  "1.45636, 1.41307, 1.3456, 1.26021, 1.14037, 1.05556, 0.93651, 0.8371", \
                  "2.8052, 2.75219, 2.66646, 2.55115, 2.37213, 2.23339, 2.02453, 1.8345");
        }
        fall_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("-0.135859, -0.123149, -0.11156, -0.104355, -0.0995945, -0.0977952, -0.0962709, -0.0954801", \
                  "-0.118963, -0.11768, -0.112585, -0.106498, -0.100766, -0.0982139, -0.0958924, -0.0946309", \
                  "-0.0800659, -0.0882145, -0.0938576, -0.0957496, -0.0957087, -0.095292, -0.0946608, -0.0941985", \
                  "0.0142072, -0.00419581, -0.0258516, -0.0442761, -0.0605741, -0.0683282, -0.0761265, -0.0808751", \
                  "0.315761, 0.28451, 0.239183, 0.188013, 0.126676, 0.0897729, 0.0459338, 0.0150771", \
                  "1.03634, 0.993395, 0.925704, 0.838881, 0.714045, 0.625115, 0.50294, 0.404066", \
                  "2.38516, 2.33255, 2.2464, 2.12961, 1.94637, 1.80183, 1.58073, 1.38055");
        }
      }
    }
  }
  cell (hvbuf_4) {
    area : 38.7072;
    cell_leakage_power : 12.8362;
    leakage_power () {
      when : "!A";
      value : 20.4288;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 5.24354;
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
      capacitance : 0.00817664;
      rise_capacitance : 0.00818117;
      fall_capacitance : 0.00817211;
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
          values ("0.107032, 0.120984, 0.142125, 0.171976, 0.227343, 0.308977, 0.417604, 0.580459", \
                  "0.111054, 0.125, 0.146127, 0.175962, 0.231318, 0.312951, 0.421582, 0.584441", \
                  "0.119381, 0.133313, 0.154423, 0.184211, 0.239528, 0.321159, 0.429792, 0.592665", \
                  "0.13816, 0.15201, 0.172924, 0.202457, 0.257486, 0.338942, 0.44749, 0.610319", \
                  "0.175183, 0.190849, 0.213306, 0.243645, 0.298442, 0.379266, 0.487266, 0.649704", \
                  "0.215532, 0.23409, 0.259912, 0.293056, 0.349285, 0.429695, 0.537011, 0.698808", \
                  "0.238377, 0.260312, 0.290699, 0.328351, 0.389145, 0.471561, 0.580218, 0.743112");
        }
        rise_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0420364, 0.0579688, 0.0887223, 0.140266, 0.247606, 0.413531, 0.637897, 0.976468", \
                  "0.0420707, 0.0579491, 0.0887316, 0.140288, 0.247617, 0.413536, 0.637898, 0.976468", \
                  "0.0418909, 0.0580407, 0.0888849, 0.140323, 0.247637, 0.413544, 0.637898, 0.976467", \
                  "0.0434543, 0.0593115, 0.0899014, 0.141096, 0.248099, 0.413748, 0.637978, 0.976487", \
                  "0.0557025, 0.0717741, 0.101685, 0.150834, 0.254427, 0.417127, 0.639595, 0.977133", \
                  "0.0777009, 0.094151, 0.124164, 0.172141, 0.271234, 0.428736, 0.646755, 0.980956", \
                  "0.109219, 0.125548, 0.156905, 0.205494, 0.302544, 0.45611, 0.669126, 0.99748");
        }
        cell_fall (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.102016, 0.117002, 0.140283, 0.172544, 0.230705, 0.315471, 0.428184, 0.597298", \
                  "0.108802, 0.123725, 0.146923, 0.179175, 0.23733, 0.322102, 0.434815, 0.603933", \
                  "0.121443, 0.136375, 0.159552, 0.191738, 0.249866, 0.334638, 0.447364, 0.616492", \
                  "0.148786, 0.163538, 0.186416, 0.218349, 0.276238, 0.360871, 0.473527, 0.642618", \
                  "0.216404, 0.232424, 0.256404, 0.289129, 0.346864, 0.430713, 0.542764, 0.711421", \
                  "0.330379, 0.348851, 0.375736, 0.41123, 0.470955, 0.554432, 0.6655, 0.833296", \
                  "0.489566, 0.510926, 0.541889, 0.581761, 0.647099, 0.733731, 0.846156, 1.01412");
        }
        fall_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.040639, 0.05731, 0.0862527, 0.133159, 0.230462, 0.382039, 0.588363, 0.900852", \
                  "0.040192, 0.0573569, 0.0864374, 0.133216, 0.230534, 0.382032, 0.588366, 0.900843", \
                  "0.0406231, 0.0572633, 0.0864687, 0.13329, 0.230548, 0.382069, 0.58837, 0.900852", \
                  "0.0418504, 0.058432, 0.0877128, 0.134338, 0.231194, 0.382351, 0.588496, 0.900882", \
                  "0.0550477, 0.0728888, 0.101565, 0.146036, 0.238934, 0.38671, 0.590497, 0.901551", \
                  "0.0797848, 0.0992108, 0.129328, 0.173098, 0.260792, 0.40206, 0.600029, 0.906282", \
                  "0.113309, 0.135809, 0.168992, 0.215078, 0.301654, 0.437613, 0.628423, 0.926348");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.334057, 0.308383, 0.292294, 0.28441, 0.28075, 0.27986, 0.27972, 0.2798", \
                  "0.333295, 0.307615, 0.291453, 0.28345, 0.27972, 0.27884, 0.27876, 0.2789", \
                  "0.336994, 0.311195, 0.29471, 0.28616, 0.282, 0.28111, 0.28117, 0.2814", \
                  "0.365969, 0.338922, 0.319653, 0.30746, 0.29954, 0.2966, 0.29575, 0.2956", \
                  "0.50028, 0.462959, 0.43038, 0.40707, 0.38622, 0.37379, 0.36709, 0.363", \
                  "0.801021, 0.75237, 0.6971, 0.65686, 0.61636, 0.58643, 0.56658, 0.552", \
                  "1.32244, 1.26534, 1.18618, 1.1194, 1.05497, 1.00227, 0.96277, 0.9301");
        }
        fall_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.422535, 0.402498, 0.387618, 0.37955, 0.37479, 0.37238, 0.371024, 0.370428", \
                  "0.421501, 0.401171, 0.386011, 0.378062, 0.373358, 0.367433, 0.369936, 0.369021", \
                  "0.424495, 0.404114, 0.388521, 0.38017, 0.375334, 0.373134, 0.371988, 0.371213", \
                  "0.451568, 0.429851, 0.411256, 0.399537, 0.391882, 0.388393, 0.386769, 0.385741", \
                  "0.581902, 0.551874, 0.521059, 0.497145, 0.476467, 0.464213, 0.457316, 0.452759", \
                  "0.878815, 0.838802, 0.790507, 0.748124, 0.705178, 0.674443, 0.654434, 0.639691", \
                  "1.39666, 1.34804, 1.28205, 1.21677, 1.14639, 1.09002, 1.0491, 1.01601");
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
