/* Test case: invented leakage, the worst state first in one cell and last in the other. */
library (tc_leakage) {
  cell (tc_worst_first) {
    cell_leakage_power : 50;
    leakage_power () {
      when : "A";
      value : 81.2;
    }
    leakage_power () {
      when : "!A";
      value : 40.1;
    }
  }
  cell (tc_worst_last) {
    cell_leakage_power : 50;
    leakage_power () {
      when : "!A";
      value : 40.1;
    }
    leakage_power () {
      when : "A";
      value : 81.2;
    }
  }
  cell (tc_split_supplies) {
    cell_leakage_power : 50;
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 30;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 25;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 50;
    }
  }
  cell (tc_no_states) {
    cell_leakage_power : 12.5;
  }
}
