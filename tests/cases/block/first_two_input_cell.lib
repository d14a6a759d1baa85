/* The block's cells with dont_use on the boundary cells, plus a made-up hs_nand2_1 */

library (first_two_input_cell) {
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
    dont_use : true;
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
    dont_use : true;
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
    dont_use : true;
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
    dont_use : true;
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
    dont_use : true;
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
