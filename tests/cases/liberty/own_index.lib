/* Test case: invented values; cell_rise gives its own load index in place of the template's. */
library (tc_tables) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (load_slew_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234");
    index_2 ("0.0186, 0.0966");
  }
  cell (tc_inv) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_2 ("0.002, 0.05");
          values ("0.011, 0.012", \
                  "0.021, 0.022");
        }
        cell_fall (load_slew_2x2) {
          values ("0.011, 0.012", \
                  "0.021, 0.022");
        }
      }
    }
  }
}
