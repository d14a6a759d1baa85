/* Only hs_inv_1 and the tap cell */

library (inverter_only) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  cell (hs_inv_1) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (hs_tap) {
    area : 7.2576;
  }
}
