/* flop.lib: constraint tables of the check's tests, each entry a figure of its own */
library (constraint_case) {
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  cell (HLRFF_X1) {
    area : 226.8;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.101, 0.102, 0.103", \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.201, 0.202, 0.203", \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.301, -0.302, -0.303", \
            "-0.311, -0.312, -0.313", \
            "-0.321, -0.322, -0.323" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.401, 0.402, 0.403", \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
