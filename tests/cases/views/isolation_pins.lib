/* Test input for the datasheet's isolation section: pins and functions only, nothing here was characterised */
library (tc_isolation) {
  /* ISO does not hold Y */
  cell (tc_iso_xor) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A ^ ISO";
    }
  }
  /* No pin is marked as the enable */
  cell (tc_iso_no_enable) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A & !ISO";
    }
  }
  /* A is marked as an enable besides ISO */
  cell (tc_iso_two_enables) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
      isolation_cell_data_pin : true;
      isolation_cell_enable_pin : true;
    }
    pin (ISO) {
      direction : input;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A & !ISO";
    }
  }
  /* No pin is marked as a data pin */
  cell (tc_iso_no_data) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
    }
    pin (ISO) {
      direction : input;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A & !ISO";
    }
  }
  /* Two data pins, Y held at 0 */
  cell (tc_iso_two_data_held) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (B) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B) & !ISO";
    }
  }
  /* Two data pins, Y follows A ^ B while ISO is asserted, which is 0 whenever A equals B */
  cell (tc_iso_two_data_open) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (B) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B) | !ISO";
    }
  }
  /* B is neither a data pin nor the enable, and Y follows it while ISO is asserted */
  cell (tc_iso_unmarked) {
    is_isolation_cell : true;
    pin (A) {
      direction : input;
      isolation_cell_data_pin : true;
    }
    pin (B) {
      direction : input;
    }
    pin (ISO) {
      direction : input;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "(A & !ISO) | B";
    }
  }
}
