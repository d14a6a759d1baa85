/* Test case for the view generators: every value is invented for the test, nothing here was characterised. */
library (hasp_fast_1p32V_3p60V_m40C) {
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
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_3p60V_m40C;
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
    cell_leakage_power : 56.84;
    leakage_power () {
      when : "!A";
      value : 28.07;
    }
    leakage_power () {
      when : "A";
      value : 56.84;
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
      capacitance : 0.003395;
      rise_capacitance : 0.003492;
      fall_capacitance : 0.003298;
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
            "0.015827, 0.080215, 0.125087, 0.199233, 0.323317, 0.530057, 0.874557", \
            "0.035637, 0.100025, 0.144897, 0.219043, 0.343127, 0.549867, 0.894367", \
            "0.0553, 0.119688, 0.16456, 0.238706, 0.36279, 0.56953, 0.91403", \
            "0.094073, 0.158461, 0.203333, 0.277479, 0.401563, 0.608303, 0.952803", \
            "0.171066, 0.235454, 0.280326, 0.354472, 0.478556, 0.685296, 1.0298", \
            "0.324205, 0.388593, 0.433465, 0.507611, 0.631695, 0.838435, 1.18293", \
            "0.629783, 0.694171, 0.739043, 0.813189, 0.937273, 1.14401, 1.48851" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110124, 0.0973524, 0.157512, 0.256942, 0.423362, 0.700662, 1.16276", \
            "0.0182644, 0.104604, 0.164764, 0.264194, 0.430614, 0.707914, 1.17001", \
            "0.025466, 0.111806, 0.171966, 0.271396, 0.437816, 0.715116, 1.17722", \
            "0.0392196, 0.12556, 0.18572, 0.28515, 0.45157, 0.72887, 1.19097", \
            "0.0660772, 0.152417, 0.212577, 0.312007, 0.478427, 0.755727, 1.21783", \
            "0.119042, 0.205382, 0.265542, 0.364972, 0.531392, 0.808692, 1.27079", \
            "0.224272, 0.310612, 0.370772, 0.470202, 0.636622, 0.913922, 1.37602" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013146, 0.063422, 0.098466, 0.156358, 0.253226, 0.414606, 0.683506", \
            "0.030226, 0.080502, 0.115546, 0.173438, 0.270306, 0.431686, 0.700586", \
            "0.04718, 0.097456, 0.1325, 0.190392, 0.28726, 0.44864, 0.71754", \
            "0.080514, 0.13079, 0.165834, 0.223726, 0.320594, 0.481974, 0.750874", \
            "0.146608, 0.196884, 0.231928, 0.28982, 0.386688, 0.548068, 0.816968", \
            "0.27797, 0.328246, 0.36329, 0.421182, 0.51805, 0.67943, 0.94833", \
            "0.539994, 0.59027, 0.625314, 0.683206, 0.780074, 0.941454, 1.21035" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009212, 0.076736, 0.123792, 0.20155, 0.331682, 0.548502, 0.909802", \
            "0.015372, 0.082896, 0.129952, 0.20771, 0.337842, 0.554662, 0.915962", \
            "0.02149, 0.089014, 0.13607, 0.213828, 0.34396, 0.56078, 0.92208", \
            "0.033068, 0.100592, 0.147648, 0.225406, 0.355538, 0.572358, 0.933658", \
            "0.055566, 0.12309, 0.170146, 0.247904, 0.378036, 0.594856, 0.956156", \
            "0.09982, 0.167344, 0.2144, 0.292158, 0.42229, 0.63911, 1.00041", \
            "0.187628, 0.255152, 0.302208, 0.379966, 0.510098, 0.726918, 1.08822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00100604, 0.00101604, 0.00102604, 0.00103604, 0.00104604, 0.00105604, 0.00106604", \
            "0.00118524, 0.00119524, 0.00120524, 0.00121524, 0.00122524, 0.00123524, 0.00124524", \
            "0.0013636, 0.0013736, 0.0013836, 0.0013936, 0.0014036, 0.0014136, 0.0014236", \
            "0.00165116, 0.00166116, 0.00167116, 0.00168116, 0.00169116, 0.00170116, 0.00171116", \
            "0.00215712, 0.00216712, 0.00217712, 0.00218712, 0.00219712, 0.00220712, 0.00221712", \
            "0.0030982, 0.0031082, 0.0031182, 0.0031282, 0.0031382, 0.0031482, 0.0031582", \
            "0.00491036, 0.00492036, 0.00493036, 0.00494036, 0.00495036, 0.00496036, 0.00497036" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000863436, 0.000873436, 0.000883436, 0.000893436, 0.000903436, 0.000913436, 0.000923436", \
            "0.00103172, 0.00104172, 0.00105172, 0.00106172, 0.00107172, 0.00108172, 0.00109172", \
            "0.00119924, 0.00120924, 0.00121924, 0.00122924, 0.00123924, 0.00124924, 0.00125924", \
            "0.00146504, 0.00147504, 0.00148504, 0.00149504, 0.00150504, 0.00151504, 0.00152504", \
            "0.00192741, 0.00193741, 0.00194741, 0.00195741, 0.00196741, 0.00197741, 0.00198741", \
            "0.00278138, 0.00279138, 0.00280138, 0.00281138, 0.00282138, 0.00283138, 0.00284138", \
            "0.00441932, 0.00442932, 0.00443932, 0.00444932, 0.00445932, 0.00446932, 0.00447932" \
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
