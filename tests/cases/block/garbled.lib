/* Cut off inside a cell group */

library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";

  cell (hs_inv_1) {
    area : 10.8864;
    pin (A) {
      direction : input;
