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
      capacitance : 0.00779965;
      rise_capacitance : 0.00780155;
      fall_capacitance : 0.00779776;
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
          values ("0.0389034, 0.0557803, 0.0883197, 0.15217, 0.247314, 0.342277, 0.468805, 0.626912", \
                  "0.0453941, 0.0620532, 0.0947032, 0.158852, 0.25423, 0.34931, 0.475925, 0.634091", \
                  "0.0579849, 0.0746031, 0.106729, 0.170674, 0.266073, 0.3612, 0.487865, 0.646075", \
                  "0.0758416, 0.0978974, 0.133075, 0.196049, 0.290903, 0.385814, 0.512343, 0.670475", \
                  "0.116224, 0.146975, 0.196149, 0.274585, 0.370313, 0.463913, 0.589307, 0.746546", \
                  "0.185475, 0.230073, 0.299827, 0.407531, 0.537511, 0.648827, 0.778553, 0.933352", \
                  "0.286507, 0.348052, 0.444023, 0.590219, 0.761683, 0.906277, 1.07701, 1.26795");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.053601, 0.0866424, 0.153021, 0.2858, 0.485028, 0.684254, 0.949906, 1.28197", \
                  "0.0556539, 0.0870178, 0.153012, 0.285812, 0.485012, 0.684261, 0.949909, 1.28197", \
                  "0.0664693, 0.0951623, 0.156745, 0.285851, 0.485019, 0.68426, 0.949909, 1.28197", \
                  "0.092324, 0.118064, 0.174725, 0.296517, 0.487941, 0.684325, 0.949901, 1.28197", \
                  "0.146504, 0.183123, 0.246468, 0.356206, 0.532258, 0.716134, 0.968091, 1.28959", \
                  "0.25458, 0.303704, 0.383331, 0.517751, 0.68849, 0.856632, 1.08853, 1.38814", \
                  "0.425441, 0.492255, 0.598978, 0.764934, 0.973527, 1.16048, 1.38552, 1.66456");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0372646, 0.052693, 0.0824061, 0.140758, 0.227751, 0.314585, 0.430293, 0.574883", \
                  "0.0420013, 0.0572981, 0.0871455, 0.145748, 0.232915, 0.319841, 0.435614, 0.580249", \
                  "0.0503588, 0.0668442, 0.0962717, 0.154707, 0.241869, 0.328811, 0.444604, 0.589259", \
                  "0.0592753, 0.0811339, 0.116088, 0.174218, 0.260863, 0.34757, 0.4632, 0.60774", \
                  "0.0709598, 0.10187, 0.151296, 0.229202, 0.322645, 0.408016, 0.522476, 0.66608", \
                  "0.0736167, 0.117846, 0.187836, 0.296575, 0.42662, 0.537309, 0.667244, 0.811771", \
                  "0.0524198, 0.112543, 0.207507, 0.354059, 0.527311, 0.673182, 0.843915, 1.03378");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0419209, 0.0692449, 0.124055, 0.233949, 0.398843, 0.563729, 0.783622, 1.05847", \
                  "0.0439312, 0.0698154, 0.12401, 0.233964, 0.398831, 0.563742, 0.783618, 1.05847", \
                  "0.0557552, 0.0788395, 0.128816, 0.234719, 0.398844, 0.563738, 0.783621, 1.05847", \
                  "0.081629, 0.105858, 0.150377, 0.248363, 0.404378, 0.565181, 0.78362, 1.05847", \
                  "0.143621, 0.176575, 0.230789, 0.321548, 0.460508, 0.607935, 0.811932, 1.07388", \
                  "0.262917, 0.311171, 0.385593, 0.502391, 0.649492, 0.781842, 0.963623, 1.20134", \
                  "0.452197, 0.520972, 0.625609, 0.781588, 0.965556, 1.12558, 1.3196, 1.54217");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.069295, 0.071023, 0.07261, 0.073879, 0.07443, 0.0745, 0.07466, 0.07494", \
                  "0.067689, 0.069223, 0.07108, 0.072683, 0.073665, 0.07217, 0.07448, 0.0747", \
                  "0.069795, 0.070005, 0.070815, 0.072088, 0.073098, 0.07364, 0.07401, 0.07434", \
                  "0.078569, 0.076854, 0.075313, 0.074456, 0.074367, 0.07446, 0.07458, 0.07471", \
                  "0.111328, 0.106699, 0.100605, 0.093674, 0.088399, 0.08551, 0.08322, 0.0815", \
                  "0.195385, 0.187499, 0.175641, 0.15976, 0.14465, 0.13453, 0.12513, 0.11704", \
                  "0.356818, 0.346174, 0.32894, 0.303202, 0.27607, 0.2562, 0.23602, 0.21701");
        }
        fall_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("-0.0234753, -0.0216863, -0.0202374, -0.0193146, -0.0188548, -0.0186592, -0.0185245, -0.0184341", \
                  "-0.0251527, -0.0234605, -0.0216195, -0.0201244, -0.0192942, -0.0189215, -0.0186587, -0.0184792", \
                  "-0.0232294, -0.0227002, -0.021685, -0.0204854, -0.019635, -0.0191987, -0.0188717, -0.0186411", \
                  "-0.0151858, -0.0164864, -0.0175464, -0.0180672, -0.0181745, -0.0181734, -0.0181547, -0.0181348", \
                  "0.0173819, 0.0130307, 0.00723217, 0.000819832, -0.00401809, -0.00672756, -0.00896432, -0.0107175", \
                  "0.101691, 0.0943352, 0.0829249, 0.0671686, 0.0522192, 0.0423629, 0.033273, 0.0254567", \
                  "0.263571, 0.253729, 0.237491, 0.212546, 0.185368, 0.165252, 0.144963, 0.126051");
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
      capacitance : 0.0279034;
      rise_capacitance : 0.0279221;
      fall_capacitance : 0.0278847;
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
          values ("0.0217379, 0.0350714, 0.0600988, 0.100361, 0.179856, 0.259056, 0.417247, 0.614876", \
                  "0.0289594, 0.0418903, 0.066593, 0.106995, 0.186743, 0.266069, 0.424384, 0.622086", \
                  "0.0364925, 0.053905, 0.0791305, 0.119076, 0.198683, 0.278018, 0.436376, 0.634115", \
                  "0.0489504, 0.0710849, 0.103657, 0.14527, 0.223975, 0.302944, 0.461008, 0.658605", \
                  "0.0776699, 0.109867, 0.155417, 0.213362, 0.304526, 0.382332, 0.538555, 0.734898", \
                  "0.129398, 0.17651, 0.242584, 0.32416, 0.449244, 0.55309, 0.728317, 0.922037", \
                  "0.20957, 0.274378, 0.365576, 0.477621, 0.646214, 0.782324, 1.01097, 1.25501");
        }
        rise_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0233121, 0.0479754, 0.097754, 0.180729, 0.346722, 0.512748, 0.844819, 1.2599", \
                  "0.029362, 0.0507818, 0.0979735, 0.180702, 0.346736, 0.512754, 0.844816, 1.2599", \
                  "0.0434813, 0.0619575, 0.105323, 0.183457, 0.346728, 0.512747, 0.844818, 1.25989", \
                  "0.059616, 0.0865574, 0.12728, 0.19959, 0.354498, 0.515196, 0.844815, 1.2599", \
                  "0.104941, 0.139922, 0.194357, 0.268536, 0.409044, 0.557654, 0.867875, 1.26816", \
                  "0.196303, 0.245147, 0.318336, 0.413148, 0.572971, 0.711639, 0.995975, 1.36812", \
                  "0.35917, 0.412963, 0.512147, 0.637298, 0.831672, 1.00065, 1.2982, 1.64593");
        }
        cell_fall (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0212477, 0.0335523, 0.0564218, 0.093217, 0.165895, 0.238314, 0.382976, 0.563711", \
                  "0.0258559, 0.0384637, 0.0611899, 0.0981294, 0.171022, 0.243541, 0.388303, 0.569093", \
                  "0.0292258, 0.0462284, 0.0707154, 0.107301, 0.180054, 0.252566, 0.397334, 0.578137", \
                  "0.0321972, 0.0542861, 0.0865818, 0.127533, 0.199463, 0.271612, 0.416057, 0.59668", \
                  "0.0324228, 0.0643117, 0.110153, 0.168271, 0.258866, 0.333327, 0.475876, 0.65519", \
                  "0.0185582, 0.0644391, 0.130039, 0.212154, 0.338332, 0.441914, 0.616671, 0.80119", \
                  "-0.0219686, 0.0402591, 0.129451, 0.240744, 0.410328, 0.547962, 0.777887, 1.02072");
        }
        fall_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0170848, 0.0372156, 0.0784407, 0.147062, 0.284425, 0.421862, 0.696694, 1.04027", \
                  "0.0226335, 0.0399815, 0.078983, 0.14702, 0.284448, 0.421861, 0.696707, 1.04027", \
                  "0.0342727, 0.0524928, 0.087182, 0.150796, 0.284616, 0.421858, 0.6967, 1.04027", \
                  "0.0536493, 0.0774673, 0.113253, 0.170378, 0.295547, 0.426759, 0.696852, 1.04027", \
                  "0.103231, 0.137833, 0.186841, 0.251397, 0.363179, 0.480946, 0.730739, 1.05647", \
                  "0.201731, 0.254232, 0.325707, 0.412714, 0.550137, 0.66862, 0.89105, 1.18557", \
                  "0.368237, 0.439661, 0.541434, 0.662833, 0.842358, 0.989258, 1.24528, 1.52786");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.221098, 0.232514, 0.241802, 0.24667, 0.24998, 0.25122, 0.25226, 0.2528", \
                  "0.223832, 0.228194, 0.235643, 0.24193, 0.2472, 0.24941, 0.25147, 0.25253", \
                  "0.24202, 0.238458, 0.238588, 0.24145, 0.24565, 0.24788, 0.25014, 0.25146", \
                  "0.285885, 0.275104, 0.264739, 0.258, 0.25445, 0.25363, 0.25346, 0.25366", \
                  "0.429827, 0.408292, 0.380918, 0.35381, 0.32486, 0.3093, 0.29277, 0.28251", \
                  "0.77856, 0.746706, 0.70003, 0.64579, 0.57638, 0.53073, 0.47192, 0.42758", \
                  "1.43495, 1.39431, 1.3311, 1.25034, 1.13435, 1.05088, 0.93218, 0.83096");
        }
        fall_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("-0.104319, -0.0931132, -0.0842026, -0.0794901, -0.076608, -0.0755476, -0.074659, -0.0742161", \
                  "-0.103494, -0.098555, -0.0902064, -0.0836437, -0.0788009, -0.0768608, -0.0751693, -0.0742732", \
                  "-0.0881542, -0.0891287, -0.0869646, -0.0833434, -0.0794992, -0.0775943, -0.0757142, -0.0746459", \
                  "-0.0460931, -0.0550894, -0.0632383, -0.0679691, -0.070523, -0.0712869, -0.0718478, -0.0721264", \
                  "0.0970878, 0.0776309, 0.0517562, 0.025947, -0.000869574, -0.0152187, -0.0308659, -0.0411106", \
                  "0.446004, 0.417052, 0.373319, 0.320547, 0.25134, 0.206265, 0.149073, 0.1062", \
                  "1.10305, 1.06633, 1.00775, 0.931135, 0.817382, 0.733224, 0.613177, 0.512179");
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
      capacitance : 0.0078252;
      rise_capacitance : 0.00782567;
      fall_capacitance : 0.00782473;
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
          values ("0.134158, 0.153826, 0.184317, 0.227635, 0.308446, 0.427589, 0.585945, 0.823226", \
                  "0.138953, 0.158597, 0.189068, 0.232375, 0.313182, 0.432331, 0.590691, 0.827973", \
                  "0.148119, 0.167773, 0.198226, 0.241493, 0.322285, 0.441436, 0.599806, 0.837102", \
                  "0.168579, 0.18815, 0.218431, 0.261517, 0.342168, 0.461283, 0.619658, 0.856967", \
                  "0.217968, 0.238976, 0.270408, 0.313884, 0.394062, 0.512584, 0.670628, 0.907748", \
                  "0.277305, 0.301484, 0.336414, 0.382737, 0.463756, 0.581677, 0.73923, 0.97578", \
                  "0.327296, 0.355473, 0.395362, 0.446771, 0.532095, 0.651354, 0.809073, 1.04533");
        }
        rise_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0532727, 0.078061, 0.124004, 0.200805, 0.360061, 0.604835, 0.9348, 1.43199", \
                  "0.0533838, 0.0780532, 0.123979, 0.200768, 0.360078, 0.604823, 0.934805, 1.43199", \
                  "0.0532709, 0.0780785, 0.124004, 0.200875, 0.360051, 0.604847, 0.934796, 1.43199", \
                  "0.0534424, 0.0782916, 0.124333, 0.201146, 0.360282, 0.604901, 0.934832, 1.432", \
                  "0.0655219, 0.0899391, 0.13478, 0.209126, 0.364861, 0.607057, 0.935652, 1.43218", \
                  "0.087413, 0.112427, 0.158066, 0.22987, 0.379864, 0.616274, 0.940707, 1.43467", \
                  "0.118404, 0.144588, 0.191664, 0.264106, 0.409707, 0.639405, 0.956979, 1.445");
        }
        cell_fall (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.141374, 0.161932, 0.193414, 0.236167, 0.311981, 0.421193, 0.565845, 0.782674", \
                  "0.147885, 0.168418, 0.199863, 0.242606, 0.31842, 0.42764, 0.572293, 0.789123", \
                  "0.159952, 0.180429, 0.211821, 0.254531, 0.330337, 0.439561, 0.584226, 0.801065", \
                  "0.186079, 0.206522, 0.237787, 0.28037, 0.356115, 0.465333, 0.610008, 0.826861", \
                  "0.259182, 0.280512, 0.312408, 0.355236, 0.43056, 0.539283, 0.68363, 0.900266", \
                  "0.379426, 0.403431, 0.43842, 0.484457, 0.56166, 0.670339, 0.8143, 1.03021", \
                  "0.545726, 0.573241, 0.612923, 0.663993, 0.746696, 0.857077, 1.00064, 1.21586");
        }
        fall_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.053646, 0.0766056, 0.115791, 0.177889, 0.305743, 0.504373, 0.774674, 1.18426", \
                  "0.0535409, 0.0767785, 0.115666, 0.177874, 0.305778, 0.504347, 0.774687, 1.18427", \
                  "0.0536815, 0.0767891, 0.115793, 0.177934, 0.305809, 0.504369, 0.774686, 1.18427", \
                  "0.0534776, 0.0769697, 0.116118, 0.178275, 0.305989, 0.504466, 0.774731, 1.18428", \
                  "0.0655818, 0.0887839, 0.126962, 0.186632, 0.311101, 0.506958, 0.775813, 1.18466", \
                  "0.0886336, 0.113989, 0.153344, 0.211536, 0.330393, 0.520035, 0.78348, 1.18853", \
                  "0.12168, 0.150347, 0.192864, 0.25234, 0.366455, 0.547826, 0.803237, 1.20041");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.242157, 0.228543, 0.222014, 0.22046, 0.22145, 0.22287, 0.22391, 0.22468", \
                  "0.240887, 0.227268, 0.220692, 0.21908, 0.22007, 0.2215, 0.22255, 0.22333", \
                  "0.240954, 0.227291, 0.220546, 0.21871, 0.2196, 0.2211, 0.22224, 0.22313", \
                  "0.248662, 0.234582, 0.226662, 0.22343, 0.22331, 0.22459, 0.2258, 0.22682", \
                  "0.31027, 0.288982, 0.273643, 0.26334, 0.25639, 0.25375, 0.25305, 0.25302", \
                  "0.456213, 0.423833, 0.396015, 0.37558, 0.35698, 0.34558, 0.33931, 0.33545", \
                  "0.714124, 0.672071, 0.62635, 0.59304, 0.55974, 0.5354, 0.51938, 0.50769");
        }
        fall_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.32738, 0.3137, 0.304868, 0.300989, 0.299476, 0.298951, 0.29869, 0.298797", \
                  "0.325857, 0.312075, 0.303187, 0.299457, 0.297972, 0.294357, 0.297322, 0.29714", \
                  "0.325384, 0.311521, 0.30237, 0.298596, 0.297184, 0.296793, 0.296637, 0.29653", \
                  "0.3314, 0.31706, 0.306967, 0.302248, 0.30037, 0.300025, 0.300026, 0.300082", \
                  "0.388523, 0.369264, 0.352086, 0.340626, 0.332569, 0.328797, 0.327041, 0.326053", \
                  "0.528898, 0.502198, 0.473686, 0.451255, 0.431211, 0.418848, 0.411741, 0.40699", \
                  "0.7811, 0.747398, 0.705959, 0.669569, 0.633357, 0.607365, 0.590292, 0.57762");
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
