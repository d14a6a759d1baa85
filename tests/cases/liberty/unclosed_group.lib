/* Test case: the cell group lacks its closing brace, so the library (line 2) is never closed. */
library (tc_garbled) {
  cell (tc_inv) {
    area : 10.8864;
    pin (A) {
      direction : input;
    }
}
