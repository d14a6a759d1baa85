/* The block's cells without dont_use, plus a made-up hs_nand2_1 */

library (boundary_cells_usable) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  cell (hs_inv_1) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (hs_nand2_1) {
    area : 14.5152;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }

  cell (hs_lsup_1) {
    area : 116.122;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (hs_lsup_4) {
    area : 116.122;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }

  cell (hs_isolo_1) {
    area : 29.0304;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A & !ISO";
    }
  }

  cell (hs_isohi_1) {
    area : 21.7728;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A | ISO";
    }
  }

  cell (hs_lsdn_2) {
    area : 50.8032;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }

  cell (hs_tap) {
    area : 7.2576;
  }
}
