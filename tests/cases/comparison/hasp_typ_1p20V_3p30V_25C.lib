/* Test input for the comparison's isolation section: hs_isolo_1 and hs_isohi_1 with invented tables, nothing here was characterised. */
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
  cell (hs_isolo_1) {
    area : 18.144;
    cell_leakage_power : 61.7;
    leakage_power () {
      when : "!A&!ISO";
      value : 38.4;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 61.7;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 52.9;
    }
    leakage_power () {
      when : "A&ISO";
      value : 47.3;
    }
    is_isolation_cell : true;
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
      isolation_cell_data_pin : true;
      capacitance : 0.0031;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0029;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&!ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0464, 0.1472, 0.2174, 0.3335, 0.5279, 0.8519, 1.3919", \
            "0.062, 0.1628, 0.233, 0.3491, 0.5435, 0.8675, 1.4075", \
            "0.07748, 0.17828, 0.24848, 0.36458, 0.55898, 0.88298, 1.42298", \
            "0.10856, 0.20936, 0.27956, 0.39566, 0.59006, 0.91406, 1.45406", \
            "0.17084, 0.27164, 0.34184, 0.45794, 0.65234, 0.97634, 1.51634", \
            "0.29528, 0.39608, 0.46628, 0.58238, 0.77678, 1.10078, 1.64078", \
            "0.54416, 0.64496, 0.71516, 0.83126, 1.02566, 1.34966, 1.88966" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0201, 0.16122, 0.2595, 0.42204, 0.6942, 1.1478, 1.9038", \
            "0.024, 0.16512, 0.2634, 0.42594, 0.6981, 1.1517, 1.9077", \
            "0.02787, 0.16899, 0.26727, 0.42981, 0.70197, 1.15557, 1.91157", \
            "0.03564, 0.17676, 0.27504, 0.43758, 0.70974, 1.16334, 1.91934", \
            "0.05121, 0.19233, 0.29061, 0.45315, 0.72531, 1.17891, 1.93491", \
            "0.08232, 0.22344, 0.32172, 0.48426, 0.75642, 1.21002, 1.96602", \
            "0.14454, 0.28566, 0.38394, 0.54648, 0.81864, 1.27224, 2.02824" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0394, 0.1066, 0.1534, 0.2308, 0.3604, 0.5764, 0.9364", \
            "0.055, 0.1222, 0.169, 0.2464, 0.376, 0.592, 0.952", \
            "0.07048, 0.13768, 0.18448, 0.26188, 0.39148, 0.60748, 0.96748", \
            "0.10156, 0.16876, 0.21556, 0.29296, 0.42256, 0.63856, 0.99856", \
            "0.16384, 0.23104, 0.27784, 0.35524, 0.48484, 0.70084, 1.06084", \
            "0.28828, 0.35548, 0.40228, 0.47968, 0.60928, 0.82528, 1.18528", \
            "0.53716, 0.60436, 0.65116, 0.72856, 0.85816, 1.07416, 1.43416" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0161, 0.11018, 0.1757, 0.28406, 0.4655, 0.7679, 1.2719", \
            "0.02, 0.11408, 0.1796, 0.28796, 0.4694, 0.7718, 1.2758", \
            "0.02387, 0.11795, 0.18347, 0.29183, 0.47327, 0.77567, 1.27967", \
            "0.03164, 0.12572, 0.19124, 0.2996, 0.48104, 0.78344, 1.28744", \
            "0.04721, 0.14129, 0.20681, 0.31517, 0.49661, 0.79901, 1.30301", \
            "0.07832, 0.1724, 0.23792, 0.34628, 0.52772, 0.83012, 1.33412", \
            "0.14054, 0.23462, 0.30014, 0.4085, 0.58994, 0.89234, 1.39634" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0324, 0.1332, 0.2034, 0.3195, 0.5139, 0.8379, 1.3779", \
            "0.048, 0.1488, 0.219, 0.3351, 0.5295, 0.8535, 1.3935", \
            "0.06348, 0.16428, 0.23448, 0.35058, 0.54498, 0.86898, 1.40898", \
            "0.09456, 0.19536, 0.26556, 0.38166, 0.57606, 0.90006, 1.44006", \
            "0.15684, 0.25764, 0.32784, 0.44394, 0.63834, 0.96234, 1.50234", \
            "0.28128, 0.38208, 0.45228, 0.56838, 0.76278, 1.08678, 1.62678", \
            "0.53016, 0.63096, 0.70116, 0.81726, 1.01166, 1.33566, 1.87566" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0201, 0.16122, 0.2595, 0.42204, 0.6942, 1.1478, 1.9038", \
            "0.024, 0.16512, 0.2634, 0.42594, 0.6981, 1.1517, 1.9077", \
            "0.02787, 0.16899, 0.26727, 0.42981, 0.70197, 1.15557, 1.91157", \
            "0.03564, 0.17676, 0.27504, 0.43758, 0.70974, 1.16334, 1.91934", \
            "0.05121, 0.19233, 0.29061, 0.45315, 0.72531, 1.17891, 1.93491", \
            "0.08232, 0.22344, 0.32172, 0.48426, 0.75642, 1.21002, 1.96602", \
            "0.14454, 0.28566, 0.38394, 0.54648, 0.81864, 1.27224, 2.02824" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0144, 0.0816, 0.1284, 0.2058, 0.3354, 0.5514, 0.9114", \
            "0.03, 0.0972, 0.144, 0.2214, 0.351, 0.567, 0.927", \
            "0.04548, 0.11268, 0.15948, 0.23688, 0.36648, 0.58248, 0.94248", \
            "0.07656, 0.14376, 0.19056, 0.26796, 0.39756, 0.61356, 0.97356", \
            "0.13884, 0.20604, 0.25284, 0.33024, 0.45984, 0.67584, 1.03584", \
            "0.26328, 0.33048, 0.37728, 0.45468, 0.58428, 0.80028, 1.16028", \
            "0.51216, 0.57936, 0.62616, 0.70356, 0.83316, 1.04916, 1.40916" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0161, 0.11018, 0.1757, 0.28406, 0.4655, 0.7679, 1.2719", \
            "0.02, 0.11408, 0.1796, 0.28796, 0.4694, 0.7718, 1.2758", \
            "0.02387, 0.11795, 0.18347, 0.29183, 0.47327, 0.77567, 1.27967", \
            "0.03164, 0.12572, 0.19124, 0.2996, 0.48104, 0.78344, 1.28744", \
            "0.04721, 0.14129, 0.20681, 0.31517, 0.49661, 0.79901, 1.30301", \
            "0.07832, 0.1724, 0.23792, 0.34628, 0.52772, 0.83012, 1.33412", \
            "0.14054, 0.23462, 0.30014, 0.4085, 0.58994, 0.89234, 1.39634" \
          );
        }
      }
    }
  }
  cell (hs_isohi_1) {
    area : 21.7728;
    cell_leakage_power : 58.2;
    leakage_power () {
      when : "!A&!ISO";
      value : 44.6;
    }
    leakage_power () {
      when : "A&!ISO";
      value : 58.2;
    }
    leakage_power () {
      when : "!A&ISO";
      value : 56.1;
    }
    leakage_power () {
      when : "A&ISO";
      value : 49.8;
    }
    is_isolation_cell : true;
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
      isolation_cell_data_pin : true;
      capacitance : 0.003;
      max_transition : 2.5074;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0032;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A|ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0424, 0.1208, 0.1754, 0.2657, 0.4169, 0.6689, 1.0889", \
            "0.058, 0.1364, 0.191, 0.2813, 0.4325, 0.6845, 1.1045", \
            "0.07348, 0.15188, 0.20648, 0.29678, 0.44798, 0.69998, 1.11998", \
            "0.10456, 0.18296, 0.23756, 0.32786, 0.47906, 0.73106, 1.15106", \
            "0.16684, 0.24524, 0.29984, 0.39014, 0.54134, 0.79334, 1.21334", \
            "0.29128, 0.36968, 0.42428, 0.51458, 0.66578, 0.91778, 1.33778", \
            "0.54016, 0.61856, 0.67316, 0.76346, 0.91466, 1.16666, 1.58666" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0201, 0.12986, 0.2063, 0.33272, 0.5444, 0.8972, 1.4852", \
            "0.024, 0.13376, 0.2102, 0.33662, 0.5483, 0.9011, 1.4891", \
            "0.02787, 0.13763, 0.21407, 0.34049, 0.55217, 0.90497, 1.49297", \
            "0.03564, 0.1454, 0.22184, 0.34826, 0.55994, 0.91274, 1.50074", \
            "0.05121, 0.16097, 0.23741, 0.36383, 0.57551, 0.92831, 1.51631", \
            "0.08232, 0.19208, 0.26852, 0.39494, 0.60662, 0.95942, 1.54742", \
            "0.14454, 0.2543, 0.33074, 0.45716, 0.66884, 1.02164, 1.60964" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0554, 0.1114, 0.1504, 0.2149, 0.3229, 0.5029, 0.8029", \
            "0.071, 0.127, 0.166, 0.2305, 0.3385, 0.5185, 0.8185", \
            "0.08648, 0.14248, 0.18148, 0.24598, 0.35398, 0.53398, 0.83398", \
            "0.11756, 0.17356, 0.21256, 0.27706, 0.38506, 0.56506, 0.86506", \
            "0.17984, 0.23584, 0.27484, 0.33934, 0.44734, 0.62734, 0.92734", \
            "0.30428, 0.36028, 0.39928, 0.46378, 0.57178, 0.75178, 1.05178", \
            "0.55316, 0.60916, 0.64816, 0.71266, 0.82066, 1.00066, 1.30066" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0161, 0.0945, 0.1491, 0.2394, 0.3906, 0.6426, 1.0626", \
            "0.02, 0.0984, 0.153, 0.2433, 0.3945, 0.6465, 1.0665", \
            "0.02387, 0.10227, 0.15687, 0.24717, 0.39837, 0.65037, 1.07037", \
            "0.03164, 0.11004, 0.16464, 0.25494, 0.40614, 0.65814, 1.07814", \
            "0.04721, 0.12561, 0.18021, 0.27051, 0.42171, 0.67371, 1.09371", \
            "0.07832, 0.15672, 0.21132, 0.30162, 0.45282, 0.70482, 1.12482", \
            "0.14054, 0.21894, 0.27354, 0.36384, 0.51504, 0.76704, 1.18704" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0284, 0.1068, 0.1614, 0.2517, 0.4029, 0.6549, 1.0749", \
            "0.044, 0.1224, 0.177, 0.2673, 0.4185, 0.6705, 1.0905", \
            "0.05948, 0.13788, 0.19248, 0.28278, 0.43398, 0.68598, 1.10598", \
            "0.09056, 0.16896, 0.22356, 0.31386, 0.46506, 0.71706, 1.13706", \
            "0.15284, 0.23124, 0.28584, 0.37614, 0.52734, 0.77934, 1.19934", \
            "0.27728, 0.35568, 0.41028, 0.50058, 0.65178, 0.90378, 1.32378", \
            "0.52616, 0.60456, 0.65916, 0.74946, 0.90066, 1.15266, 1.57266" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0201, 0.12986, 0.2063, 0.33272, 0.5444, 0.8972, 1.4852", \
            "0.024, 0.13376, 0.2102, 0.33662, 0.5483, 0.9011, 1.4891", \
            "0.02787, 0.13763, 0.21407, 0.34049, 0.55217, 0.90497, 1.49297", \
            "0.03564, 0.1454, 0.22184, 0.34826, 0.55994, 0.91274, 1.50074", \
            "0.05121, 0.16097, 0.23741, 0.36383, 0.57551, 0.92831, 1.51631", \
            "0.08232, 0.19208, 0.26852, 0.39494, 0.60662, 0.95942, 1.54742", \
            "0.14454, 0.2543, 0.33074, 0.45716, 0.66884, 1.02164, 1.60964" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0614, 0.1174, 0.1564, 0.2209, 0.3289, 0.5089, 0.8089", \
            "0.077, 0.133, 0.172, 0.2365, 0.3445, 0.5245, 0.8245", \
            "0.09248, 0.14848, 0.18748, 0.25198, 0.35998, 0.53998, 0.83998", \
            "0.12356, 0.17956, 0.21856, 0.28306, 0.39106, 0.57106, 0.87106", \
            "0.18584, 0.24184, 0.28084, 0.34534, 0.45334, 0.63334, 0.93334", \
            "0.31028, 0.36628, 0.40528, 0.46978, 0.57778, 0.75778, 1.05778", \
            "0.55916, 0.61516, 0.65416, 0.71866, 0.82666, 1.00666, 1.30666" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0161, 0.0945, 0.1491, 0.2394, 0.3906, 0.6426, 1.0626", \
            "0.02, 0.0984, 0.153, 0.2433, 0.3945, 0.6465, 1.0665", \
            "0.02387, 0.10227, 0.15687, 0.24717, 0.39837, 0.65037, 1.07037", \
            "0.03164, 0.11004, 0.16464, 0.25494, 0.40614, 0.65814, 1.07814", \
            "0.04721, 0.12561, 0.18021, 0.27051, 0.42171, 0.67371, 1.09371", \
            "0.07832, 0.15672, 0.21132, 0.30162, 0.45282, 0.70482, 1.12482", \
            "0.14054, 0.21894, 0.27354, 0.36384, 0.51504, 0.76704, 1.18704" \
          );
        }
      }
    }
  }
}
