/* Test case for the view generators: every value is invented for the test, nothing here was characterised. */
library (hasp_slow_1p08V_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3.0);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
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
    cell_leakage_power : 129.92;
    leakage_power () {
      when : "!A";
      value : 64.16;
    }
    leakage_power () {
      when : "A";
      value : 129.92;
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
      capacitance : 0.00371;
      rise_capacitance : 0.003816;
      fall_capacitance : 0.003604;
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
            "0.036176, 0.18322, 0.285656, 0.455004, 0.738496, 1.21092, 1.99822", \
            "0.080556, 0.2276, 0.330036, 0.499384, 0.782876, 1.2553, 2.0426", \
            "0.1246, 0.271644, 0.37408, 0.543428, 0.82692, 1.29934, 2.08664", \
            "0.212324, 0.359368, 0.461804, 0.631152, 0.914644, 1.38706, 2.17436", \
            "0.387408, 0.534452, 0.636888, 0.806236, 1.08973, 1.56215, 2.34945", \
            "0.73654, 0.883584, 0.98602, 1.15537, 1.43886, 1.91128, 2.69858", \
            "1.4341, 1.58115, 1.68358, 1.85293, 2.13642, 2.60884, 3.39614" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251712, 0.222391, 0.359771, 0.586911, 0.967171, 1.60087, 2.65697", \
            "0.0408472, 0.238067, 0.375447, 0.602587, 0.982847, 1.61655, 2.67265", \
            "0.056408, 0.253628, 0.391008, 0.618148, 0.998408, 1.63211, 2.68821", \
            "0.0869448, 0.284165, 0.421545, 0.648685, 1.02894, 1.66264, 2.71874", \
            "0.147434, 0.344654, 0.482034, 0.709174, 1.08943, 1.72313, 2.77923", \
            "0.267596, 0.464816, 0.602196, 0.829336, 1.2096, 1.8433, 2.8994", \
            "0.507221, 0.704441, 0.841821, 1.06896, 1.44922, 2.08292, 3.13902" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030048, 0.144836, 0.224808, 0.357004, 0.578288, 0.947028, 1.56153", \
            "0.068188, 0.182976, 0.262948, 0.395144, 0.616428, 0.985168, 1.59967", \
            "0.10604, 0.220828, 0.3008, 0.432996, 0.65428, 1.02302, 1.63752", \
            "0.181332, 0.29612, 0.376092, 0.508288, 0.729572, 1.09831, 1.71281", \
            "0.331504, 0.446292, 0.526264, 0.65846, 0.879744, 1.24848, 1.86298", \
            "0.63086, 0.745648, 0.82562, 0.957816, 1.1791, 1.54784, 2.16234", \
            "1.22887, 1.34366, 1.42363, 1.55583, 1.77711, 2.14585, 2.76035" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021056, 0.175268, 0.282696, 0.4603, 0.757616, 1.25308, 2.07878", \
            "0.034236, 0.188448, 0.295876, 0.47348, 0.770796, 1.26626, 2.09196", \
            "0.04732, 0.201532, 0.30896, 0.486564, 0.78388, 1.27934, 2.10504", \
            "0.072884, 0.227096, 0.334524, 0.512128, 0.809444, 1.3049, 2.1306", \
            "0.123408, 0.27762, 0.385048, 0.562652, 0.859968, 1.35543, 2.18113", \
            "0.22366, 0.377872, 0.4853, 0.662904, 0.96022, 1.45568, 2.28138", \
            "0.423464, 0.577676, 0.685104, 0.862708, 1.16002, 1.65548, 2.48118" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00229952, 0.00230952, 0.00231952, 0.00232952, 0.00233952, 0.00234952, 0.00235952", \
            "0.00261912, 0.00262912, 0.00263912, 0.00264912, 0.00265912, 0.00266912, 0.00267912", \
            "0.0029368, 0.0029468, 0.0029568, 0.0029668, 0.0029768, 0.0029868, 0.0029968", \
            "0.00350408, 0.00351408, 0.00352408, 0.00353408, 0.00354408, 0.00355408, 0.00356408", \
            "0.00457056, 0.00458056, 0.00459056, 0.00460056, 0.00461056, 0.00462056, 0.00463056", \
            "0.0066316, 0.0066416, 0.0066516, 0.0066616, 0.0066716, 0.0066816, 0.0066916", \
            "0.0106837, 0.0106937, 0.0107037, 0.0107137, 0.0107237, 0.0107337, 0.0107437" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00197357, 0.00198357, 0.00199357, 0.00200357, 0.00201357, 0.00202357, 0.00203357", \
            "0.00226821, 0.00227821, 0.00228821, 0.00229821, 0.00230821, 0.00231821, 0.00232821", \
            "0.00256112, 0.00257112, 0.00258112, 0.00259112, 0.00260112, 0.00261112, 0.00262112", \
            "0.00307867, 0.00308867, 0.00309867, 0.00310867, 0.00311867, 0.00312867, 0.00313867", \
            "0.0040455, 0.0040555, 0.0040655, 0.0040755, 0.0040855, 0.0040955, 0.0041055", \
            "0.00590744, 0.00591744, 0.00592744, 0.00593744, 0.00594744, 0.00595744, 0.00596744", \
            "0.00956131, 0.00957131, 0.00958131, 0.00959131, 0.00960131, 0.00961131, 0.00962131" \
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
