/* Test case: a second group after the library, on line 5. */
library (tc_garbled) {
  time_unit : "1ns";
}
library (tc_second) {
}
