/* Hand-written inverter library for the view tests */
library (tiny_tt_1p20V_27C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.6, 1.5");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.06");
  }
  cell (bs_inv_x1) {
    area : 6.048;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104", \
            "0.110, 0.111, 0.112, 0.113, 0.114", \
            "0.120, 0.121, 0.122, 0.123, 0.124", \
            "0.130, 0.131, 0.132, 0.133, 0.134", \
            "0.140, 0.141, 0.142, 0.143, 0.144" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304", \
            "0.310, 0.311, 0.312, 0.313, 0.314", \
            "0.320, 0.321, 0.322, 0.323, 0.324", \
            "0.330, 0.331, 0.332, 0.333, 0.334", \
            "0.340, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.050, 0.051, 0.052, 0.053, 0.054", \
            "0.060, 0.061, 0.062, 0.063, 0.064", \
            "0.070, 0.071, 0.072, 0.073, 0.074", \
            "0.080, 0.081, 0.082, 0.083, 0.084", \
            "0.090, 0.091, 0.092, 0.093, 0.094" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204", \
            "0.210, 0.211, 0.212, 0.213, 0.214", \
            "0.220, 0.221, 0.222, 0.223, 0.224", \
            "0.230, 0.231, 0.232, 0.233, 0.234", \
            "0.240, 0.241, 0.242, 0.243, 0.244" \
          );
        }
      }
    }
  }
}
