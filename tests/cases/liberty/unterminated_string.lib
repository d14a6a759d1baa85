/* Test case: a quoted string that runs to the end of line 6. */
library (tc_garbled) {
  cell (tc_inv) {
    area : 10.8864;
    pin (Y) {
      function : "!A;
    }
  }
}
