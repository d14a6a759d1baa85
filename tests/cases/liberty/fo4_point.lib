/* Test case: invented kit-like cells for the choice of the FO4 point. Four times the larger input
   capacitance (0.04 pF) is the upper load index, four times the smaller (0.008 pF) is nearer the
   lower. The mean output slew at the first slew index and the upper load is 0.02 ns, nearest the
   lower slew index, where every other entry of the tables would give the upper one. */
library (tc_fo4_point) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slope_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.005, 0.04");
  }
  cell (tc_nand_a_larger) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        rise_transition (slope_2x2) {
          values ("0.5, 0.025", "0.6, 0.7");
        }
        fall_transition (slope_2x2) {
          values ("0.5, 0.015", "0.6, 0.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        rise_transition (slope_2x2) {
          values ("0.5, 0.025", "0.6, 0.7");
        }
        fall_transition (slope_2x2) {
          values ("0.5, 0.015", "0.6, 0.7");
        }
      }
    }
  }
  cell (tc_nand_b_larger) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        rise_transition (slope_2x2) {
          values ("0.5, 0.025", "0.6, 0.7");
        }
        fall_transition (slope_2x2) {
          values ("0.5, 0.015", "0.6, 0.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        rise_transition (slope_2x2) {
          values ("0.5, 0.025", "0.6, 0.7");
        }
        fall_transition (slope_2x2) {
          values ("0.5, 0.015", "0.6, 0.7");
        }
      }
    }
  }
}
