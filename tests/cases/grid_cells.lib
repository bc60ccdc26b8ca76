/* Two cells for tests/test_grid.py. The tables of hvinv_4 are small enough to interpolate in the test, and hvinv_1 has no internal power. */
library (grid_cells) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 2.0");
    index_2 ("0.05, 0.2");
  }
  cell (hvinv_4) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.5, 2.0");
          index_2 ("0.05, 0.2");
          values ("0.1, 0.4", "0.3, 0.6");
        }
        fall_power (energy) {
          index_1 ("0.5, 2.0");
          index_2 ("0.05, 0.2");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
  }
  cell (hvinv_1) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
    }
  }
}
