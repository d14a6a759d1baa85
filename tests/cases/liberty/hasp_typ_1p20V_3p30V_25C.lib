/* Test case for the view generators: every value is invented for the test, nothing here was characterised. */
library (hasp_typ_1p20V_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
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
    cell_leakage_power : 81.2;
    leakage_power () {
      when : "!A";
      value : 40.1;
    }
    leakage_power () {
      when : "A";
      value : 81.2;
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
      capacitance : 0.0035;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0034;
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
            "0.02261, 0.11455, 0.17861, 0.28449, 0.46171, 0.75701, 1.24911", \
            "0.05061, 0.14255, 0.20661, 0.31249, 0.48971, 0.78501, 1.27711", \
            "0.0784, 0.17034, 0.2344, 0.34028, 0.5175, 0.8128, 1.3049", \
            "0.13349, 0.22543, 0.28949, 0.39537, 0.57259, 0.86789, 1.35999", \
            "0.24318, 0.33512, 0.39918, 0.50506, 0.68228, 0.97758, 1.46968", \
            "0.46165, 0.55359, 0.61765, 0.72353, 0.90075, 1.19605, 1.68815", \
            "0.89789, 0.98983, 1.05389, 1.15977, 1.33699, 1.63229, 2.12439" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015732, 0.139032, 0.224932, 0.366932, 0.604632, 1.00073, 1.66083", \
            "0.025792, 0.149092, 0.234992, 0.376992, 0.614692, 1.01079, 1.67089", \
            "0.03578, 0.15908, 0.24498, 0.38698, 0.62468, 1.02078, 1.68088", \
            "0.055128, 0.178428, 0.264328, 0.406328, 0.644028, 1.04013, 1.70023", \
            "0.093196, 0.216496, 0.302396, 0.444396, 0.682096, 1.0782, 1.7383", \
            "0.16856, 0.29186, 0.37776, 0.51976, 0.75746, 1.15356, 1.81366", \
            "0.318588, 0.441888, 0.527788, 0.669788, 0.907488, 1.30359, 1.96369" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01878, 0.09056, 0.14058, 0.22324, 0.36158, 0.59208, 0.97618", \
            "0.04288, 0.11466, 0.16468, 0.24734, 0.38568, 0.61618, 1.00028", \
            "0.0668, 0.13858, 0.1886, 0.27126, 0.4096, 0.6401, 1.0242", \
            "0.11412, 0.1859, 0.23592, 0.31858, 0.45692, 0.68742, 1.07152", \
            "0.20824, 0.28002, 0.33004, 0.4127, 0.55104, 0.78154, 1.16564", \
            "0.3956, 0.46738, 0.5174, 0.60006, 0.7384, 0.9689, 1.353", \
            "0.76962, 0.8414, 0.89142, 0.97408, 1.11242, 1.34292, 1.72702" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01316, 0.10958, 0.17676, 0.2878, 0.47366, 0.78336, 1.29946", \
            "0.02166, 0.11808, 0.18526, 0.2963, 0.48216, 0.79186, 1.30796", \
            "0.0301, 0.12652, 0.1937, 0.30474, 0.4906, 0.8003, 1.3164", \
            "0.04634, 0.14276, 0.20994, 0.32098, 0.50684, 0.81654, 1.33264", \
            "0.07818, 0.1746, 0.24178, 0.35282, 0.53868, 0.84838, 1.36448", \
            "0.1411, 0.23752, 0.3047, 0.41574, 0.6016, 0.9113, 1.4274", \
            "0.26624, 0.36266, 0.42984, 0.54088, 0.72674, 1.03644, 1.55254" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0014372, 0.0014472, 0.0014572, 0.0014672, 0.0014772, 0.0014872, 0.0014972", \
            "0.0016632, 0.0016732, 0.0016832, 0.0016932, 0.0017032, 0.0017132, 0.0017232", \
            "0.001888, 0.001898, 0.001908, 0.001918, 0.001928, 0.001938, 0.001948", \
            "0.0022688, 0.0022788, 0.0022888, 0.0022988, 0.0023088, 0.0023188, 0.0023288", \
            "0.0029616, 0.0029716, 0.0029816, 0.0029916, 0.0030016, 0.0030116, 0.0030216", \
            "0.004276, 0.004286, 0.004296, 0.004306, 0.004316, 0.004326, 0.004336", \
            "0.0068348, 0.0068448, 0.0068548, 0.0068648, 0.0068748, 0.0068848, 0.0068948" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00123348, 0.00124348, 0.00125348, 0.00126348, 0.00127348, 0.00128348, 0.00129348", \
            "0.00144388, 0.00145388, 0.00146388, 0.00147388, 0.00148388, 0.00149388, 0.00150388", \
            "0.0016532, 0.0016632, 0.0016732, 0.0016832, 0.0016932, 0.0017032, 0.0017132", \
            "0.00200292, 0.00201292, 0.00202292, 0.00203292, 0.00204292, 0.00205292, 0.00206292", \
            "0.00263344, 0.00264344, 0.00265344, 0.00266344, 0.00267344, 0.00268344, 0.00269344", \
            "0.0038234, 0.0038334, 0.0038434, 0.0038534, 0.0038634, 0.0038734, 0.0038834", \
            "0.00613332, 0.00614332, 0.00615332, 0.00616332, 0.00617332, 0.00618332, 0.00619332" \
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
