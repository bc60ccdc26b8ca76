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
      capacitance : 0.00749273;
      rise_capacitance : 0.0074966;
      fall_capacitance : 0.00748887;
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
          values ("0.0585113, 0.0843865, 0.134494, 0.233356, 0.38101, 0.528494, 0.725057, 0.970713", \
                  "0.0639538, 0.0900612, 0.140639, 0.239955, 0.38788, 0.535488, 0.732138, 0.977852", \
                  "0.0756874, 0.101281, 0.151755, 0.25128, 0.399425, 0.547156, 0.743902, 0.989685", \
                  "0.096704, 0.126465, 0.176056, 0.275126, 0.423191, 0.570942, 0.767726, 1.01355", \
                  "0.137601, 0.179117, 0.246294, 0.351469, 0.498103, 0.645109, 0.841351, 1.08679", \
                  "0.203313, 0.261759, 0.35455, 0.500793, 0.677056, 0.826288, 1.02056, 1.26415", \
                  "0.291071, 0.370791, 0.496132, 0.689743, 0.921123, 1.11855, 1.34989, 1.60418");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0847503, 0.136835, 0.241175, 0.449979, 0.76323, 1.0765, 1.4942, 2.01632", \
                  "0.0845972, 0.136825, 0.241179, 0.449983, 0.763235, 1.0765, 1.49419, 2.01632", \
                  "0.092311, 0.14044, 0.241194, 0.449983, 0.763233, 1.0765, 1.4942, 2.01631", \
                  "0.116259, 0.159951, 0.254162, 0.453364, 0.763224, 1.0765, 1.4942, 2.01632", \
                  "0.180213, 0.233118, 0.319456, 0.501398, 0.790878, 1.09022, 1.4979, 2.01632", \
                  "0.295602, 0.361991, 0.474907, 0.663561, 0.928931, 1.20563, 1.58716, 2.07708", \
                  "0.477401, 0.565852, 0.707287, 0.93857, 1.23619, 1.50072, 1.85637, 2.31361");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0524013, 0.074067, 0.116059, 0.198866, 0.322527, 0.446027, 0.610624, 0.816328", \
                  "0.0574532, 0.0793378, 0.121747, 0.204954, 0.328844, 0.452455, 0.617129, 0.822885", \
                  "0.0681442, 0.0896895, 0.132056, 0.215438, 0.339506, 0.463214, 0.627964, 0.833774", \
                  "0.0849065, 0.111651, 0.154565, 0.237547, 0.361511, 0.485205, 0.649959, 0.85578", \
                  "0.111686, 0.150811, 0.212856, 0.308449, 0.431074, 0.553998, 0.718156, 0.923537", \
                  "0.141738, 0.198076, 0.286953, 0.424352, 0.586803, 0.722258, 0.884902, 1.0883", \
                  "0.163068, 0.24028, 0.361657, 0.548072, 0.767384, 0.951177, 1.16471, 1.39868");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0621909, 0.102425, 0.183166, 0.344742, 0.587122, 0.829526, 1.15274, 1.55677", \
                  "0.0620881, 0.102476, 0.183188, 0.34472, 0.587126, 0.829533, 1.15275, 1.55677", \
                  "0.0694239, 0.106342, 0.183941, 0.344731, 0.587122, 0.829534, 1.15275, 1.55677", \
                  "0.0956944, 0.127619, 0.198323, 0.350144, 0.587384, 0.829533, 1.15275, 1.55677", \
                  "0.162273, 0.20458, 0.273449, 0.40672, 0.623803, 0.850885, 1.16189, 1.55848", \
                  "0.286312, 0.346311, 0.440886, 0.592377, 0.787004, 0.989932, 1.27381, 1.64231", \
                  "0.478471, 0.563337, 0.692878, 0.889987, 1.12894, 1.33577, 1.5928, 1.92632");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.0568729, 0.0579469, 0.0588218, 0.0595037, 0.0597626, 0.0597344, 0.0598092, 0.059989", \
                  "0.0550229, 0.0564489, 0.0578228, 0.0587847, 0.0593176, 0.0580044, 0.0597592, 0.059869", \
                  "0.0546073, 0.0555768, 0.0568498, 0.0580737, 0.0588236, 0.0591784, 0.0594092, 0.059609", \
                  "0.0572099, 0.0570078, 0.0572748, 0.0579497, 0.0586025, 0.0589614, 0.0592292, 0.0594389", \
                  "0.0704498, 0.0681628, 0.0655567, 0.0632346, 0.0619375, 0.0613813, 0.0610091, 0.0607689", \
                  "0.107559, 0.102737, 0.0960716, 0.0880115, 0.0812503, 0.0772342, 0.073849, 0.0711687", \
                  "0.181129, 0.173953, 0.16298, 0.147944, 0.133402, 0.123489, 0.114109, 0.105888");
        }
        fall_power (energy_hvinv_1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("-0.0166439, -0.0154445, -0.0145364, -0.0140079, -0.013758, -0.0136531, -0.0135811, -0.0135327", \
                  "-0.0182653, -0.0169031, -0.0155642, -0.0145709, -0.0140527, -0.0138275, -0.0136712, -0.0135655", \
                  "-0.0190379, -0.017957, -0.0165878, -0.0153174, -0.0145653, -0.0142174, -0.0139678, -0.0137952", \
                  "-0.0168239, -0.0167223, -0.0161946, -0.0153725, -0.0147234, -0.0143803, -0.0141172, -0.0139272", \
                  "-0.00363977, -0.00563289, -0.00787043, -0.00981025, -0.0109492, -0.0114908, -0.0118978, -0.0121969", \
                  "0.0340065, 0.0297196, 0.0235274, 0.0158646, 0.00942922, 0.00556485, 0.00222865, -0.000485386", \
                  "0.10829, 0.102075, 0.0922179, 0.0780409, 0.0638808, 0.0541603, 0.0449306, 0.0367912");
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
      capacitance : 0.0266679;
      rise_capacitance : 0.0266819;
      fall_capacitance : 0.0266539;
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
          values ("0.0313796, 0.0522832, 0.0906697, 0.152834, 0.276075, 0.399033, 0.644763, 0.95183", \
                  "0.0378356, 0.0580145, 0.0966843, 0.159271, 0.282881, 0.405992, 0.651856, 0.958993", \
                  "0.0472427, 0.0700307, 0.108068, 0.170622, 0.294423, 0.417659, 0.663653, 0.970867", \
                  "0.0593754, 0.0895641, 0.133174, 0.194975, 0.31841, 0.441582, 0.687574, 0.994812", \
                  "0.0860944, 0.128499, 0.190037, 0.269028, 0.394481, 0.516644, 0.761618, 1.06827", \
                  "0.129881, 0.190921, 0.27766, 0.386749, 0.557198, 0.697272, 0.941824, 1.246", \
                  "0.190999, 0.27455, 0.392872, 0.539724, 0.764245, 0.948676, 1.26029, 1.58635");
        }
        rise_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0365672, 0.0755804, 0.153828, 0.284301, 0.545342, 0.806398, 1.32852, 1.98118", \
                  "0.0394235, 0.0755031, 0.153769, 0.28431, 0.545348, 0.806406, 1.32853, 1.98118", \
                  "0.0523584, 0.0845752, 0.15691, 0.284277, 0.545346, 0.806404, 1.32853, 1.98118", \
                  "0.0745412, 0.109276, 0.175211, 0.294841, 0.546879, 0.806397, 1.32852, 1.98118", \
                  "0.121459, 0.169994, 0.2485, 0.356128, 0.588306, 0.831956, 1.33547, 1.98118", \
                  "0.216371, 0.282702, 0.381679, 0.517246, 0.74311, 0.966696, 1.43474, 2.04403", \
                  "0.371107, 0.459745, 0.591424, 0.758783, 1.03393, 1.27373, 1.71442, 2.28269");
        }
        cell_fall (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0294083, 0.0468194, 0.0790315, 0.131129, 0.23436, 0.337338, 0.54311, 0.800237", \
                  "0.0349536, 0.0520554, 0.0845495, 0.137051, 0.240614, 0.343722, 0.549618, 0.806811", \
                  "0.0424534, 0.0630138, 0.0950259, 0.147534, 0.25126, 0.354471, 0.560472, 0.817728", \
                  "0.0503188, 0.0781517, 0.117739, 0.170065, 0.273452, 0.376583, 0.582543, 0.839791", \
                  "0.062057, 0.102588, 0.160659, 0.233356, 0.344128, 0.446224, 0.651113, 0.907709", \
                  "0.0703173, 0.129215, 0.212926, 0.317156, 0.476251, 0.605138, 0.818865, 1.07278", \
                  "0.0656603, 0.146392, 0.261125, 0.403334, 0.618811, 0.792878, 1.08184, 1.38217");
        }
        fall_transition (delay_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.0250518, 0.0551343, 0.115714, 0.216632, 0.418631, 0.620633, 1.02466, 1.52969", \
                  "0.0272852, 0.0554884, 0.115657, 0.216649, 0.418624, 0.620633, 1.02465, 1.52968", \
                  "0.0400985, 0.0639282, 0.119183, 0.21702, 0.41863, 0.620629, 1.02465, 1.52968", \
                  "0.060265, 0.0906906, 0.139222, 0.229402, 0.421912, 0.620754, 1.02465, 1.52969", \
                  "0.111251, 0.154589, 0.217469, 0.300395, 0.471838, 0.655151, 1.03803, 1.53179", \
                  "0.210253, 0.275185, 0.364246, 0.475713, 0.6532, 0.814994, 1.16037, 1.61766", \
                  "0.370556, 0.462275, 0.588265, 0.73913, 0.968172, 1.15954, 1.49064, 1.90411");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("0.180616, 0.190015, 0.195837, 0.198269, 0.199869, 0.200448, 0.200917, 0.201156", \
                  "0.177089, 0.183767, 0.190759, 0.195179, 0.198279, 0.199458, 0.200587, 0.201116", \
                  "0.18178, 0.183493, 0.187901, 0.192329, 0.196249, 0.197918, 0.199437, 0.200256", \
                  "0.199321, 0.195303, 0.193526, 0.194209, 0.196339, 0.197628, 0.199057, 0.199966", \
                  "0.262538, 0.250077, 0.23637, 0.224989, 0.215538, 0.211528, 0.207987, 0.206126", \
                  "0.421728, 0.400436, 0.371863, 0.341938, 0.307638, 0.287607, 0.264696, 0.249355", \
                  "0.725313, 0.696404, 0.653797, 0.603277, 0.537187, 0.493126, 0.435235, 0.390494");
        }
        fall_power (energy_hvinv_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75");
          values ("-0.0765786, -0.0680637, -0.06197, -0.0590949, -0.0575058, -0.056925, -0.0564489, -0.0562039", \
                  "-0.0817164, -0.0738682, -0.066782, -0.0621539, -0.0590245, -0.0578278, -0.0568089, -0.0562777", \
                  "-0.0789542, -0.0756674, -0.0702427, -0.0653061, -0.0611746, -0.059433, -0.0578781, -0.0570393", \
                  "-0.0629441, -0.0653004, -0.0653814, -0.0635629, -0.0609571, -0.0595492, -0.0581324, -0.0573067", \
                  "6.45015e-05, -0.0104387, -0.0225131, -0.0323543, -0.0404597, -0.0440636, -0.0475516, -0.0496428", \
                  "0.160004, 0.142026, 0.116459, 0.0883033, 0.0555254, 0.0363546, 0.014099, -0.00129216", \
                  "0.464688, 0.44064, 0.403605, 0.357593, 0.294358, 0.251228, 0.194294, 0.150011");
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
      capacitance : 0.00752067;
      rise_capacitance : 0.0075242;
      fall_capacitance : 0.00751713;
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
          values ("0.184961, 0.215423, 0.2627, 0.330029, 0.455747, 0.64097, 0.887077, 1.25581", \
                  "0.190641, 0.221094, 0.268359, 0.335698, 0.461417, 0.646642, 0.892749, 1.26148", \
                  "0.200991, 0.231429, 0.278666, 0.345977, 0.471697, 0.656931, 0.903046, 1.27179", \
                  "0.223568, 0.253976, 0.301113, 0.368328, 0.494019, 0.679279, 0.925425, 1.29419", \
                  "0.291039, 0.321982, 0.369032, 0.435776, 0.560911, 0.74589, 0.991939, 1.36068", \
                  "0.38767, 0.422612, 0.474357, 0.544168, 0.669987, 0.854501, 1.09989, 1.46819", \
                  "0.491793, 0.53174, 0.58965, 0.665472, 0.794741, 0.97926, 1.22419, 1.59217");
        }
        rise_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0770775, 0.116555, 0.189392, 0.311488, 0.563354, 0.94912, 1.46835, 2.25026", \
                  "0.0769728, 0.116636, 0.189328, 0.311463, 0.563366, 0.94911, 1.46834, 2.25026", \
                  "0.0770245, 0.116604, 0.18937, 0.311504, 0.563369, 0.94912, 1.46835, 2.25026", \
                  "0.0770208, 0.116659, 0.189519, 0.311644, 0.563433, 0.949143, 1.46835, 2.25026", \
                  "0.0855308, 0.124289, 0.195561, 0.315635, 0.565262, 0.949865, 1.4686, 2.25032", \
                  "0.110714, 0.150971, 0.222521, 0.338131, 0.580059, 0.957827, 1.4725, 2.25193", \
                  "0.145284, 0.18724, 0.261236, 0.374963, 0.608719, 0.977101, 1.48403, 2.25795");
        }
        cell_fall (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.214467, 0.24526, 0.291735, 0.354181, 0.463741, 0.62004, 0.826221, 1.13493", \
                  "0.220686, 0.251459, 0.297945, 0.360396, 0.469964, 0.62627, 0.83245, 1.14116", \
                  "0.231898, 0.262631, 0.309077, 0.371511, 0.48108, 0.637391, 0.843577, 1.15229", \
                  "0.256168, 0.286865, 0.333213, 0.395583, 0.505143, 0.661473, 0.867681, 1.17641", \
                  "0.332424, 0.362838, 0.40869, 0.470662, 0.57991, 0.736088, 0.942232, 1.25094", \
                  "0.461417, 0.495404, 0.545057, 0.610143, 0.721026, 0.877307, 1.08284, 1.39102", \
                  "0.629315, 0.667652, 0.722717, 0.793294, 0.907989, 1.06474, 1.27014, 1.57851");
        }
        fall_transition (delay_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.0791565, 0.11417, 0.172704, 0.265337, 0.454119, 0.746137, 1.14308, 1.74454", \
                  "0.0789755, 0.114086, 0.172708, 0.265269, 0.454094, 0.746143, 1.14308, 1.74454", \
                  "0.0789674, 0.114105, 0.172733, 0.265297, 0.454104, 0.746148, 1.14308, 1.74454", \
                  "0.0791819, 0.114169, 0.172872, 0.265491, 0.454205, 0.746166, 1.14309, 1.74454", \
                  "0.084497, 0.119063, 0.176891, 0.268378, 0.45591, 0.747031, 1.1435, 1.7447", \
                  "0.110094, 0.146933, 0.205018, 0.293183, 0.473698, 0.758019, 1.14973, 1.74775", \
                  "0.144935, 0.185076, 0.245693, 0.332248, 0.505045, 0.780597, 1.16455, 1.75629");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.183203, 0.1761, 0.173855, 0.174619, 0.176538, 0.178017, 0.178946, 0.179594", \
                  "0.182293, 0.175163, 0.172893, 0.173659, 0.175588, 0.177077, 0.178006, 0.178654", \
                  "0.181234, 0.174093, 0.171742, 0.172429, 0.174368, 0.175907, 0.176866, 0.177534", \
                  "0.182, 0.17475, 0.172026, 0.172339, 0.174188, 0.175837, 0.176926, 0.177714", \
                  "0.204173, 0.193927, 0.187431, 0.184368, 0.183698, 0.184397, 0.185216, 0.185954", \
                  "0.27205, 0.253949, 0.240287, 0.230858, 0.223927, 0.220796, 0.219615, 0.219183", \
                  "0.394574, 0.368122, 0.344752, 0.327626, 0.312066, 0.302395, 0.296954, 0.293502");
        }
        fall_power (energy_hvbuf_4) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85");
          values ("0.253545, 0.244395, 0.239204, 0.237589, 0.23767, 0.238032, 0.238282, 0.238689", \
                  "0.252464, 0.243295, 0.238094, 0.236637, 0.236738, 0.234623, 0.237454, 0.237617", \
                  "0.251492, 0.242258, 0.23698, 0.235574, 0.235739, 0.236141, 0.236416, 0.236599", \
                  "0.251917, 0.242516, 0.236935, 0.235277, 0.235421, 0.235953, 0.236346, 0.236629", \
                  "0.26921, 0.258052, 0.249614, 0.245379, 0.243686, 0.243584, 0.243821, 0.244114", \
                  "0.333827, 0.317331, 0.301811, 0.291021, 0.282977, 0.279008, 0.277151, 0.276109", \
                  "0.450487, 0.428693, 0.404999, 0.386144, 0.369178, 0.358547, 0.352373, 0.348246");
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
    cell_leakage_power : -1.91904e-05;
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
