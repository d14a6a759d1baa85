/* Test case: a character that Liberty does not use, on line 5. */
library (tc_garbled) {
  cell (tc_inv) {
    area : 10.8864;
    pin (A) ` {
      direction : input;
    }
  }
}
