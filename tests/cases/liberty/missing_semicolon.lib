/* Test case: a simple attribute without its semicolon (line 4). */
library (tc_garbled) {
  cell (tc_inv) {
    area : 10.8864
    pin (A) {
      direction : input;
    }
  }
}
