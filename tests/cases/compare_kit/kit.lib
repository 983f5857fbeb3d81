/* kit.lib: the kit's inverter and flop with small tables, some indices out of order (test case) */
library (kit_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  /* the load on the first index, so that only the template tells the two apart */
  lu_table_template (DELAY_LOAD_FIRST) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234, 0.039");
    index_2 ("0.0186, 0.0966, 0.174");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (POWER_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  cell (sg13g2_inv_1) {
    cell_leakage_power : 60;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        /* both indices in falling order: 21 ps at 18.6 ps and 1 fF, 127 ps at 96.6 ps and 23.4 fF */
        cell_rise (DELAY_3x3) {
          index_1 ("0.174, 0.0966, 0.0186");
          index_2 ("0.039, 0.0234, 0.001");
          values ( \
            "0.211, 0.172, 0.049", \
            "0.170, 0.127, 0.040", \
            "0.128, 0.085, 0.021" \
          );
        }
        /* 19 ps at 18.6 ps and 1 fF, 118 ps at 96.6 ps and 23.4 fF */
        cell_fall (DELAY_LOAD_FIRST) {
          index_1 ("0.001, 0.0234, 0.039");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.019, 0.039, 0.050", "0.072, 0.118, 0.152", "0.106, 0.155, 0.196");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.013, 0.101, 0.163", "0.029, 0.110, 0.168", "0.040, 0.129, 0.183");
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.010, 0.075, 0.122", "0.025, 0.089, 0.131", "0.036, 0.109, 0.150");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0015, 0.0020, 0.0019", "0.0015, 0.0017, 0.0018", "0.0017, 0.0017, 0.0017");
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0015, 0.0020, 0.0020", "0.0014, 0.0018, 0.0018", "0.0016, 0.0017, 0.0017");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    cell_leakage_power : 500;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.156, 0.222, 0.265", "0.194, 0.260, 0.303", "0.220, 0.285, 0.329");
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.154, 0.209, 0.244", "0.192, 0.247, 0.282", "0.218, 0.273, 0.308");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.017, 0.103, 0.166", "0.017, 0.103, 0.166", "0.017, 0.103, 0.166");
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.015, 0.079, 0.125", "0.015, 0.079, 0.125", "0.015, 0.079, 0.125");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.025, 0.025, 0.025", "0.025, 0.025, 0.025", "0.025, 0.025, 0.025");
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.026, 0.026, 0.026", "0.026, 0.026, 0.026", "0.026, 0.026, 0.026");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0028;
      /* the group without `when` is the clock alone: 11 + 21 fJ at 18.6 ps */
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (POWER_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.090, 0.090, 0.090");
        }
        fall_power (POWER_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.090, 0.090, 0.090");
        }
      }
      internal_power () {
        rise_power (POWER_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.011, 0.0107, 0.0107");
        }
        fall_power (POWER_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.021, 0.0203, 0.0204");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("0.080");
        }
        fall_power (POWER_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.080, 0.080, 0.080");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.059, -0.005", "-0.194, -0.140");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.034, 0.010", "-0.150, -0.100");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.112, 0.040", "0.274, 0.186");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.112, 0.050", "0.280, 0.190");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
  }
}
