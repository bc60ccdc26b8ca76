library (andrive_typ_3p3V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_hvinv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 1.2");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
  }
  cell (hvinv_1) {
    pin (A) {
      direction : input;
      max_transition : 1.2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hvinv_1) {
          index_1 ("0.02, 0.5, 1.2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.03601, 0.04405, 0.0541, 0.0742, 0.1144, 0.1747, 0.235, 0.3154, 0.4159", \
                  "0.13225, 0.14125, 0.1525, 0.175, 0.22, 0.2875, 0.355, 0.445, 0.5575", \
                  "0.2726, 0.283, 0.296, 0.322, 0.374, 0.452, 0.53, 0.634, 0.764");
        }
        cell_fall (delay_hvinv_1) {
          index_1 ("0.02, 0.5, 1.2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.024508, 0.03054, 0.03808, 0.05316, 0.08332, 0.12856, 0.1738, 0.23412, 0.30952", \
                  "0.0967, 0.1035, 0.112, 0.129, 0.163, 0.214, 0.265, 0.333, 0.418", \
                  "0.20198, 0.2099, 0.2198, 0.2396, 0.2792, 0.3386, 0.398, 0.4772, 0.5762");
        }
        rise_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.5, 1.2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.04702, 0.0671, 0.0922, 0.1424, 0.2428, 0.3934, 0.544, 0.7448, 0.9958", \
                  "0.0955, 0.1175, 0.145, 0.2, 0.31, 0.475, 0.64, 0.86, 1.135", \
                  "0.1662, 0.191, 0.222, 0.284, 0.408, 0.594, 0.78, 1.028, 1.338");
        }
        fall_transition (delay_hvinv_1) {
          index_1 ("0.02, 0.5, 1.2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19");
          values ("0.035616, 0.05168, 0.07176, 0.11192, 0.19224, 0.31272, 0.4332, 0.59384, 0.79464", \
                  "0.0744, 0.092, 0.114, 0.158, 0.246, 0.378, 0.51, 0.686, 0.906", \
                  "0.13096, 0.1508, 0.1756, 0.2252, 0.3244, 0.4732, 0.622, 0.8204, 1.0684");
        }
      }
    }
  }
}
