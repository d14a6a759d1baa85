/* Test input for the datasheet's negative-delay sentences: small made-up tables, nothing here was characterised */
library (tc_negative) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.6, 1.2");
    index_2 ("0.001, 0.1");
  }
  /* Load first, so the entries run over the slew within each row */
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.1");
    index_2 ("0.1, 0.6, 1.2");
  }
  /* Two negative rise entries, the lesser at the larger slew */
  cell (tc_least_at_larger_slew) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "-0.010, 0.05", \
            "-0.250, 0.01" \
          );
        }
        cell_fall (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0.25, 0.35", \
            "0.30, 0.40" \
          );
        }
      }
    }
  }
  /* The same two entries, the lesser at the smaller slew */
  cell (tc_least_at_smaller_slew) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "-0.250, 0.05", \
            "-0.010, 0.01" \
          );
        }
        cell_fall (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0.25, 0.35", \
            "0.30, 0.40" \
          );
        }
      }
    }
  }
  /* The entry at the smaller slew comes second in the values */
  cell (tc_load_first) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (load_by_slew) {
          values ( \
            "0.10, 0.05, -0.030", \
            "-0.120, 0.15, 0.02" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "0.20, 0.25, 0.30", \
            "0.30, 0.35, 0.40" \
          );
        }
      }
    }
  }
  /* Positive unate, negative only where the output falls */
  cell (tc_fall_negative) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0.25, 0.35", \
            "0.30, 0.40" \
          );
        }
        cell_fall (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0.05, 0.10", \
            "-0.040, 0.02" \
          );
        }
      }
    }
  }
  /* One entry of -1 ps beside entries of exactly zero */
  cell (tc_just_negative) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0, 0.05", \
            "-0.001, 0" \
          );
        }
        cell_fall (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0.25, 0.35", \
            "0.30, 0.40" \
          );
        }
      }
    }
  }
  /* Entries of exactly zero, none below */
  cell (tc_no_negative) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0, 0.05", \
            "0, 0" \
          );
        }
        cell_fall (slew_by_load) {
          values ( \
            "0.20, 0.30", \
            "0.25, 0.35", \
            "0.30, 0.40" \
          );
        }
      }
    }
  }
}
