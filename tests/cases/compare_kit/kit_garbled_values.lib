/* kit_garbled_values.lib: the kit inverter with a cell_rise values block that is not numbers (test case) */
library (kit_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_inv_1) {
    cell_leakage_power : 60;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.021, 0.085", \
            "0.040 0.127" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
