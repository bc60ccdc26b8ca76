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
      capacitance : 0.00814328;
      rise_capacitance : 0.00815058;
      fall_capacitance : 0.00813597;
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
          values ("0.0278709, 0.0394923, 0.0620041, 0.106008, 0.171445, 0.2367, 0.323614, 0.432202", \
                  "0.0352327, 0.0464063, 0.0686226, 0.112675, 0.178223, 0.243555, 0.330534, 0.439167", \
                  "0.0462903, 0.0596254, 0.0814329, 0.124874, 0.190163, 0.255405, 0.342338, 0.450947", \
                  "0.0632031, 0.0800373, 0.107352, 0.151422, 0.215748, 0.280475, 0.367008, 0.475334", \
                  "0.101473, 0.126223, 0.164734, 0.224566, 0.29761, 0.36128, 0.446159, 0.553014", \
                  "0.168716, 0.20536, 0.262051, 0.347757, 0.447895, 0.532763, 0.633602, 0.745826", \
                  "0.270437, 0.321332, 0.400257, 0.519317, 0.65675, 0.770359, 0.901686, 1.04699");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0362195, 0.0588106, 0.104009, 0.194469, 0.330226, 0.466012, 0.647038, 0.873344", \
                  "0.0408576, 0.0612021, 0.104446, 0.194469, 0.330241, 0.466006, 0.647043, 0.873339", \
                  "0.0532716, 0.0715464, 0.111571, 0.197025, 0.330219, 0.466009, 0.647039, 0.873341", \
                  "0.0758063, 0.0971042, 0.133199, 0.212488, 0.339066, 0.469814, 0.647627, 0.873343", \
                  "0.130705, 0.157658, 0.203433, 0.280859, 0.395254, 0.515423, 0.68151, 0.895027", \
                  "0.237152, 0.276286, 0.338392, 0.435908, 0.56242, 0.675042, 0.826219, 1.02142", \
                  "0.416713, 0.463613, 0.548446, 0.679884, 0.83407, 0.968942, 1.13615, 1.32723");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0290696, 0.0412096, 0.0645455, 0.110233, 0.178204, 0.24601, 0.336339, 0.4492", \
                  "0.0336742, 0.0453663, 0.0685015, 0.114207, 0.18226, 0.250119, 0.34049, 0.453382", \
                  "0.0390625, 0.0533732, 0.0767833, 0.121938, 0.189715, 0.257466, 0.347764, 0.460609", \
                  "0.0442402, 0.0624512, 0.0920809, 0.139589, 0.206351, 0.273552, 0.363418, 0.475941", \
                  "0.0483611, 0.0739681, 0.114907, 0.179782, 0.259373, 0.327968, 0.415904, 0.526759", \
                  "0.0379493, 0.0743809, 0.132189, 0.222163, 0.329956, 0.422102, 0.531665, 0.655019", \
                  "-0.00220285, 0.0469695, 0.124971, 0.245779, 0.389002, 0.509809, 0.651365, 0.809062");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0315634, 0.0522737, 0.0940808, 0.177764, 0.303377, 0.429032, 0.596572, 0.806013", \
                  "0.0359889, 0.0546988, 0.0946498, 0.177763, 0.303383, 0.429027, 0.59657, 0.806015", \
                  "0.050629, 0.0669654, 0.103079, 0.181212, 0.303748, 0.429036, 0.596581, 0.806016", \
                  "0.0749723, 0.0952485, 0.12963, 0.200532, 0.315427, 0.435059, 0.598382, 0.806001", \
                  "0.137829, 0.165592, 0.210104, 0.284518, 0.38593, 0.493241, 0.643043, 0.837068", \
                  "0.260731, 0.302493, 0.36609, 0.4629, 0.582451, 0.690023, 0.824411, 0.997105", \
                  "0.461776, 0.52035, 0.610727, 0.744636, 0.898698, 1.02899, 1.18623, 1.36869");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.083067, 0.08537, 0.087768, 0.089822, 0.090815, 0.09105, 0.09136, 0.09177", \
                  "0.083983, 0.084866, 0.086502, 0.088375, 0.08974, 0.08825, 0.09105, 0.09141", \
                  "0.092272, 0.090859, 0.089958, 0.089946, 0.090423, 0.09082, 0.09111, 0.09142", \
                  "0.113802, 0.109909, 0.105156, 0.100536, 0.09765, 0.09627, 0.09526, 0.09458", \
                  "0.185963, 0.178268, 0.167179, 0.152987, 0.14023, 0.13218, 0.12505, 0.11917", \
                  "0.362892, 0.351498, 0.333188, 0.306376, 0.27871, 0.25869, 0.23864, 0.22005", \
                  "0.697193, 0.682756, 0.65845, 0.61967, 0.57529, 0.54087, 0.50436, 0.46816");
        }
        fall_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("-0.0315094, -0.0292007, -0.0270771, -0.0255674, -0.0247902, -0.0244537, -0.0242208, -0.0240639", \
                  "-0.0307449, -0.0296573, -0.0279495, -0.0261761, -0.0250656, -0.0245432, -0.0241666, -0.0239058", \
                  "-0.0238513, -0.0246965, -0.025046, -0.0248456, -0.0244989, -0.0242695, -0.0240714, -0.0239195", \
                  "-0.00337908, -0.0070219, -0.0112502, -0.0151915, -0.0177465, -0.0190469, -0.0200562, -0.0208077", \
                  "0.0681225, 0.0604641, 0.0491915, 0.0348764, 0.0224684, 0.0148243, 0.00811297, 0.00258883", \
                  "0.244737, 0.23333, 0.214806, 0.187102, 0.158097, 0.137398, 0.117126, 0.0987437", \
                  "0.579029, 0.564534, 0.539972, 0.500461, 0.454479, 0.418168, 0.37947, 0.341464");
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
      capacitance : 0.0292832;
      rise_capacitance : 0.0292725;
      fall_capacitance : 0.0292939;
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
          values ("0.0163182, 0.0254194, 0.042707, 0.07048, 0.125202, 0.179644, 0.288322, 0.424052", \
                  "0.0228269, 0.0330728, 0.0496512, 0.0772539, 0.132015, 0.186518, 0.29527, 0.431052", \
                  "0.0302186, 0.043495, 0.0630706, 0.0899447, 0.144203, 0.198532, 0.307157, 0.442884", \
                  "0.042258, 0.0598048, 0.0847055, 0.116876, 0.170478, 0.224129, 0.332054, 0.467363", \
                  "0.0703405, 0.0966765, 0.133233, 0.178201, 0.248024, 0.306245, 0.411934, 0.545264", \
                  "0.122891, 0.161832, 0.215977, 0.28195, 0.380545, 0.460016, 0.594624, 0.738227", \
                  "0.207387, 0.261055, 0.336293, 0.428157, 0.564826, 0.673408, 0.85148, 1.0374");
        }
        rise_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0166749, 0.0326986, 0.0665389, 0.123122, 0.236227, 0.349364, 0.575669, 0.858535", \
                  "0.0245508, 0.0377028, 0.0687619, 0.123237, 0.23623, 0.349378, 0.575658, 0.85854", \
                  "0.0359376, 0.0508103, 0.0783147, 0.129395, 0.237661, 0.349365, 0.575659, 0.858537", \
                  "0.0530359, 0.0722326, 0.10296, 0.149502, 0.250875, 0.357397, 0.577213, 0.858539", \
                  "0.0988449, 0.125839, 0.166022, 0.221166, 0.315369, 0.412, 0.615475, 0.880997", \
                  "0.197903, 0.230279, 0.288279, 0.360997, 0.476521, 0.578915, 0.766157, 1.00857", \
                  "0.397299, 0.410164, 0.479458, 0.579577, 0.730921, 0.853812, 1.07183, 1.31506");
        }
        cell_fall (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0168468, 0.0264005, 0.0443442, 0.0732045, 0.130034, 0.186601, 0.299541, 0.440617", \
                  "0.019999, 0.031179, 0.0485417, 0.0772538, 0.13411, 0.19072, 0.303712, 0.444822", \
                  "0.0215127, 0.03586, 0.0569806, 0.0854329, 0.141801, 0.198221, 0.311058, 0.452087", \
                  "0.0221944, 0.0404541, 0.0673616, 0.102261, 0.159146, 0.214845, 0.326929, 0.467492", \
                  "0.0169817, 0.0432806, 0.0811664, 0.129292, 0.20511, 0.268734, 0.380212, 0.518513", \
                  "-0.00657037, 0.0309453, 0.0848861, 0.152662, 0.257077, 0.342969, 0.489091, 0.646463", \
                  "-0.0617404, -0.0114176, 0.0613759, 0.152769, 0.292627, 0.406436, 0.596922, 0.798505");
        }
        fall_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0129283, 0.0283518, 0.0595403, 0.111814, 0.216472, 0.321161, 0.530579, 0.792367", \
                  "0.0217328, 0.0336471, 0.0615583, 0.112145, 0.216468, 0.321155, 0.530585, 0.792371", \
                  "0.0322221, 0.0480093, 0.0732177, 0.119304, 0.218589, 0.321373, 0.530591, 0.792378", \
                  "0.0520503, 0.0716895, 0.101842, 0.144125, 0.235265, 0.332249, 0.533745, 0.792382", \
                  "0.103534, 0.133197, 0.174369, 0.227108, 0.315482, 0.40096, 0.583453, 0.824361", \
                  "0.209257, 0.253616, 0.315237, 0.389146, 0.501898, 0.598354, 0.771568, 0.985809", \
                  "0.397229, 0.451745, 0.538517, 0.643205, 0.796333, 0.918381, 1.126, 1.35729");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.269229, 0.281727, 0.294066, 0.30187, 0.30761, 0.30987, 0.31181, 0.3128", \
                  "0.289906, 0.288344, 0.292313, 0.29798, 0.30429, 0.30736, 0.3107, 0.3124", \
                  "0.334179, 0.323774, 0.314709, 0.31073, 0.31026, 0.31096, 0.31217, 0.3131", \
                  "0.431176, 0.41137, 0.38839, 0.36754, 0.34875, 0.33997, 0.33169, 0.3271", \
                  "0.734443, 0.702428, 0.65704, 0.60693, 0.54572, 0.50755, 0.46121, 0.4284", \
                  "1.45574, 1.41242, 1.34492, 1.2595, 1.13964, 1.05482, 0.93576, 0.8363", \
                  "2.80462, 2.75156, 2.66581, 2.55047, 2.37142, 2.23267, 2.02379, 1.8337");
        }
        fall_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("-0.135752, -0.123017, -0.11141, -0.104197, -0.0994338, -0.0976338, -0.096109, -0.0953181", \
                  "-0.11881, -0.117528, -0.112431, -0.106341, -0.100606, -0.0980529, -0.0957308, -0.0944691", \
                  "-0.0798648, -0.0880376, -0.0936924, -0.0955879, -0.0955474, -0.0951305, -0.0944992, -0.0940366", \
                  "0.0144401, -0.0039882, -0.0256658, -0.044103, -0.060408, -0.0681641, -0.0759637, -0.0807128", \
                  "0.316037, 0.284757, 0.239405, 0.188213, 0.126858, 0.0899481, 0.0461027, 0.015243", \
                  "1.03665, 0.993678, 0.92596, 0.839114, 0.714255, 0.625312, 0.503125, 0.404242", \
                  "2.38551, 2.33286, 2.24668, 2.12987, 1.9466, 1.80205, 1.58094, 1.38075");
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
      capacitance : 0.00816061;
      rise_capacitance : 0.00816506;
      fall_capacitance : 0.00815617;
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
          values ("0.106841, 0.120798, 0.141935, 0.171779, 0.227143, 0.308778, 0.417406, 0.580261", \
                  "0.110863, 0.124814, 0.145938, 0.175766, 0.231119, 0.312753, 0.421384, 0.584243", \
                  "0.119185, 0.133129, 0.154236, 0.184019, 0.239331, 0.320961, 0.429596, 0.592469", \
                  "0.137969, 0.151824, 0.172736, 0.202264, 0.257288, 0.338742, 0.447291, 0.610121", \
                  "0.174939, 0.19062, 0.213075, 0.243408, 0.298199, 0.379024, 0.487024, 0.649462", \
                  "0.215216, 0.233791, 0.259613, 0.292751, 0.348971, 0.429381, 0.536699, 0.698496", \
                  "0.237968, 0.259925, 0.290316, 0.327957, 0.388741, 0.471152, 0.579814, 0.742714");
        }
        rise_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0419236, 0.0578931, 0.0886278, 0.140164, 0.247518, 0.413457, 0.637835, 0.976413", \
                  "0.0419677, 0.0578788, 0.0886404, 0.140188, 0.247531, 0.413463, 0.637836, 0.976412", \
                  "0.0418547, 0.0579453, 0.0887791, 0.140242, 0.247554, 0.413476, 0.637834, 0.976409", \
                  "0.0433539, 0.0592494, 0.0898111, 0.141023, 0.248019, 0.413681, 0.637913, 0.976429", \
                  "0.0555815, 0.0716883, 0.101591, 0.150763, 0.254342, 0.417054, 0.639532, 0.977076", \
                  "0.0776113, 0.0940427, 0.12408, 0.172035, 0.271132, 0.428654, 0.646683, 0.9809", \
                  "0.109183, 0.125436, 0.156793, 0.205365, 0.302448, 0.456024, 0.669048, 0.997418");
        }
        cell_fall (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.101848, 0.116839, 0.140118, 0.172369, 0.230523, 0.315288, 0.428001, 0.597116", \
                  "0.108625, 0.123555, 0.146757, 0.179, 0.237149, 0.321918, 0.434632, 0.603751", \
                  "0.121279, 0.136215, 0.159386, 0.191566, 0.249686, 0.334457, 0.447183, 0.616311", \
                  "0.148625, 0.16338, 0.186251, 0.218176, 0.276056, 0.360687, 0.473343, 0.642435", \
                  "0.216203, 0.232228, 0.256207, 0.288924, 0.34665, 0.430497, 0.542548, 0.711206", \
                  "0.330105, 0.348596, 0.375476, 0.410965, 0.470679, 0.55415, 0.665219, 0.833016", \
                  "0.489199, 0.510592, 0.541551, 0.581416, 0.64674, 0.733363, 0.845789, 1.01376");
        }
        fall_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0405434, 0.0571873, 0.0861738, 0.133068, 0.230364, 0.381964, 0.588295, 0.900796", \
                  "0.0399893, 0.0572791, 0.0863412, 0.133121, 0.230446, 0.381956, 0.588302, 0.900785", \
                  "0.0405031, 0.0571334, 0.0863896, 0.133192, 0.230467, 0.381992, 0.588307, 0.900796", \
                  "0.0417361, 0.0583712, 0.0876283, 0.134248, 0.231108, 0.382276, 0.588433, 0.900825", \
                  "0.0550271, 0.072826, 0.101489, 0.145941, 0.238845, 0.386635, 0.590434, 0.901492", \
                  "0.0796809, 0.0991547, 0.129217, 0.172997, 0.260689, 0.40197, 0.599944, 0.906218", \
                  "0.113204, 0.1357, 0.168894, 0.21498, 0.301533, 0.437506, 0.628334, 0.926277");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.333428, 0.307709, 0.291632, 0.28378, 0.28015, 0.27927, 0.27915, 0.2792", \
                  "0.332664, 0.306939, 0.290789, 0.28281, 0.27911, 0.27826, 0.27818, 0.2783", \
                  "0.336377, 0.310532, 0.294052, 0.28553, 0.2814, 0.28053, 0.2806, 0.2809", \
                  "0.365427, 0.338322, 0.319046, 0.30687, 0.29897, 0.29604, 0.2952, 0.295", \
                  "0.499792, 0.462396, 0.42978, 0.40648, 0.38564, 0.37324, 0.36655, 0.3624", \
                  "0.80057, 0.75184, 0.6965, 0.65626, 0.61577, 0.58586, 0.56603, 0.5514", \
                  "1.32198, 1.26481, 1.18557, 1.11874, 1.05433, 1.00165, 0.96218, 0.9296");
        }
        fall_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.421712, 0.401665, 0.386796, 0.378755, 0.37402, 0.371629, 0.370286, 0.369693", \
                  "0.420701, 0.400337, 0.385187, 0.377265, 0.372586, 0.3667, 0.369191, 0.368284", \
                  "0.423688, 0.403295, 0.387708, 0.379376, 0.374567, 0.372387, 0.371253, 0.370486", \
                  "0.450841, 0.429081, 0.41048, 0.398773, 0.391139, 0.387667, 0.386053, 0.385031", \
                  "0.581229, 0.551138, 0.5203, 0.496392, 0.475728, 0.46349, 0.456607, 0.45206", \
                  "0.878166, 0.838087, 0.789748, 0.747359, 0.704428, 0.673712, 0.653723, 0.638999", \
                  "1.396, 1.34731, 1.28126, 1.21595, 1.14559, 1.08925, 1.04835, 1.0153");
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
    cell_leakage_power : -3.20057e-05;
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
