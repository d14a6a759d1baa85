/* Test case for the Verilog port list: invented, two inputs and no output. */
library (tc_port_order) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tc_ports) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
