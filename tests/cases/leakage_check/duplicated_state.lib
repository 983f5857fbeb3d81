/* duplicated_state.lib: leakage_check test case, !CLK&D&Q given twice, once as CLK&D&Q's group */
library (leakage_case) {
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (INV_X1) {
    cell_leakage_power : 58;
    leakage_power () {
      when : "!A";
      value : 37.5;
    }
    leakage_power () {
      when : "A";
      value : 78.5;
    }
  }
  cell (HLRFF_X1) {
    area : 229.824;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    cell_leakage_power : 2000;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1619.25;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 2482.62;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 2902.96;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1338.84;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.49973e+03;
    }
    leakage_power () {
      /* spaces and another order read as the same state */
      when : "Q & !D & CLK";
      value : 2204.58;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 2222.52;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 2262.79;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
