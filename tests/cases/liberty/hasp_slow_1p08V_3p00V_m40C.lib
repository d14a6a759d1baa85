/* Test case for the view generators: every value is invented for the test, nothing here was characterised. */
library (hasp_slow_1p08V_3p00V_m40C) {
  comment : "hand-made test library in the shape hasp-char writes";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3.0);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_3p00V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p00V_m40C;
  /* 7 by 7 tables on the kit's stdcell indices */
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (hs_inv_1) {
    area : 10.8864;
    cell_leakage_power : 113.68;
    leakage_power () {
      when : "!A";
      value : 56.14;
    }
    leakage_power () {
      when : "A";
      value : 113.68;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364;
      rise_capacitance : 0.003744;
      fall_capacitance : 0.003536;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031654, 0.16033, 0.249974, 0.398166, 0.646234, 1.05961, 1.74851", \
            "0.070574, 0.19925, 0.288894, 0.437086, 0.685154, 1.09853, 1.78743", \
            "0.1092, 0.237876, 0.32752, 0.475712, 0.72378, 1.13716, 1.82606", \
            "0.186046, 0.314722, 0.404366, 0.552558, 0.800626, 1.21401, 1.90291", \
            "0.339332, 0.468008, 0.557652, 0.705844, 0.953912, 1.36729, 2.05619", \
            "0.64491, 0.773586, 0.86323, 1.01142, 1.25949, 1.67287, 2.36177", \
            "1.25537, 1.38404, 1.47369, 1.62188, 1.86995, 2.28333, 2.97223" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220248, 0.194605, 0.314825, 0.513585, 0.846325, 1.40082, 2.32492", \
            "0.0358288, 0.208409, 0.328629, 0.527389, 0.860129, 1.41463, 2.33873", \
            "0.049532, 0.222112, 0.342332, 0.541092, 0.873832, 1.42833, 2.35243", \
            "0.0763392, 0.248919, 0.369139, 0.567899, 0.900639, 1.45514, 2.37924", \
            "0.129354, 0.301934, 0.422154, 0.620914, 0.953654, 1.50815, 2.43225", \
            "0.234584, 0.407164, 0.527384, 0.726144, 1.05888, 1.61338, 2.53748", \
            "0.444343, 0.616923, 0.737143, 0.935903, 1.26864, 1.82314, 2.74724" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026292, 0.126744, 0.196732, 0.312416, 0.506052, 0.828712, 1.36641", \
            "0.059752, 0.160204, 0.230192, 0.345876, 0.539512, 0.862172, 1.39987", \
            "0.09296, 0.193412, 0.2634, 0.379084, 0.57272, 0.89538, 1.43308", \
            "0.158928, 0.25938, 0.329368, 0.445052, 0.638688, 0.961348, 1.49905", \
            "0.290416, 0.390868, 0.460856, 0.57654, 0.770176, 1.09284, 1.63054", \
            "0.55244, 0.652892, 0.72288, 0.838564, 1.0322, 1.35486, 1.89256", \
            "1.07579, 1.17624, 1.24623, 1.36191, 1.55555, 1.87821, 2.41591" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018424, 0.153372, 0.247384, 0.4028, 0.662964, 1.0965, 1.819", \
            "0.030044, 0.164992, 0.259004, 0.41442, 0.674584, 1.10812, 1.83062", \
            "0.04158, 0.176528, 0.27054, 0.425956, 0.68612, 1.11966, 1.84216", \
            "0.064036, 0.198984, 0.292996, 0.448412, 0.708576, 1.14212, 1.86462", \
            "0.108332, 0.24328, 0.337292, 0.492708, 0.752872, 1.18641, 1.90891", \
            "0.19614, 0.331088, 0.4251, 0.580516, 0.84068, 1.27422, 1.99672", \
            "0.371056, 0.506004, 0.600016, 0.755432, 1.0156, 1.44914, 2.17164" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00201208, 0.00202208, 0.00203208, 0.00204208, 0.00205208, 0.00206208, 0.00207208", \
            "0.00230048, 0.00231048, 0.00232048, 0.00233048, 0.00234048, 0.00235048, 0.00236048", \
            "0.0025872, 0.0025972, 0.0026072, 0.0026172, 0.0026272, 0.0026372, 0.0026472", \
            "0.00309232, 0.00310232, 0.00311232, 0.00312232, 0.00313232, 0.00314232, 0.00315232", \
            "0.00403424, 0.00404424, 0.00405424, 0.00406424, 0.00407424, 0.00408424, 0.00409424", \
            "0.0058464, 0.0058564, 0.0058664, 0.0058764, 0.0058864, 0.0058964, 0.0059064", \
            "0.00940072, 0.00941072, 0.00942072, 0.00943072, 0.00944072, 0.00945072, 0.00946072" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00172687, 0.00173687, 0.00174687, 0.00175687, 0.00176687, 0.00177687, 0.00178687", \
            "0.00199343, 0.00200343, 0.00201343, 0.00202343, 0.00203343, 0.00204343, 0.00205343", \
            "0.00225848, 0.00226848, 0.00227848, 0.00228848, 0.00229848, 0.00230848, 0.00231848", \
            "0.00272009, 0.00273009, 0.00274009, 0.00275009, 0.00276009, 0.00277009, 0.00278009", \
            "0.00357482, 0.00358482, 0.00359482, 0.00360482, 0.00361482, 0.00362482, 0.00363482", \
            "0.00521276, 0.00522276, 0.00523276, 0.00524276, 0.00525276, 0.00526276, 0.00527276", \
            "0.00841865, 0.00842865, 0.00843865, 0.00844865, 0.00845865, 0.00846865, 0.00847865" \
          );
        }
      }
    }
  }
  cell (hs_tap) {
    area : 7.2576;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (hs_fill_1) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
