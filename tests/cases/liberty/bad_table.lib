/* Test case: invented values; cell_rise has a word among its values (line 17), cell_fall too few. */
library (tc_tables) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (tc_inv) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", \
                  "0.03, fast");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03");
        }
      }
    }
  }
}
