/* ebret.lib: ebret's inverter and flop with small tables, read by test_compare_kit.py (test case) */
library (ebret_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966");
    index_2 ("0.001, 0.005, 0.0234");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966");
    index_2 ("0.001, 0.005, 0.0234");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.04, 0.0966");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174");
    index_2 ("0.0186, 0.174");
  }
  cell (INV_X1) {
    cell_leakage_power : 40;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ( \
            "0.020, 0.030, 0.080", \
            "0.025, 0.035, 0.090", \
            "0.040, 0.050, 0.120" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.018, 0.028, 0.070", "0.023, 0.033, 0.080", "0.036, 0.046, 0.100");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.012, 0.030, 0.100", "0.020, 0.032, 0.101", "0.036, 0.046, 0.104");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.010, 0.021, 0.076", "0.017, 0.023, 0.077", "0.031, 0.038, 0.079");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.0036, 0.0039, 0.0041", "0.0037, 0.0037, 0.0040", "0.0041, 0.0038, 0.0038");
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.0010, 0.0011, 0.0012", "0.0013, 0.0014, 0.0015", "0.0016, 0.0017, 0.0018");
        }
      }
    }
  }
  cell (HLRFF_X1) {
    cell_leakage_power : 6000;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.006;
      /* one group with a `when`, as ebret may write it */
      internal_power () {
        when : "!D";
        rise_power (energy_3) {
          index_1 ("0.0186, 0.04, 0.0966");
          values ("0.028, 0.029, 0.030");
        }
        fall_power (energy_3) {
          index_1 ("0.0186, 0.04, 0.0966");
          values ("0.038, 0.039, 0.040");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0186, 0.174");
          values ("0.060, 0.050", "0.070, 0.065");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0186, 0.174");
          values ("0.080, 0.070", "0.090, 0.085");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0186, 0.174");
          values ("0.030, 0.040", "0.020, 0.030");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0186, 0.174");
          values ("0.010, 0.020", "0.005, 0.015");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.200, 0.220, 0.300", "0.210, 0.230, 0.310", "0.240, 0.260, 0.340");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.190, 0.210, 0.280", "0.200, 0.220, 0.290", "0.230, 0.250, 0.320");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.030, 0.050, 0.120", "0.031, 0.051, 0.121", "0.032, 0.052, 0.122");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.025, 0.040, 0.100", "0.026, 0.041, 0.101", "0.027, 0.042, 0.102");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.060, 0.061, 0.062", "0.060, 0.061, 0.062", "0.060, 0.061, 0.062");
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.04, 0.0966");
          index_2 ("0.001, 0.005, 0.0234");
          values ("0.068, 0.067, 0.066", "0.068, 0.067, 0.066", "0.068, 0.067, 0.066");
        }
      }
    }
  }
}
