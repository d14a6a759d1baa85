/* Test case for the view generators: every value is invented for the test, nothing here was characterised.
   The input of hs_lsdn_2 switches the cell long before it reaches half of VDDH, so cell_rise is negative here
   at the Verilog view's table point, where the characterised cell has it negative only at slow input edges. */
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
  cell (hs_lsdn_2) {
    area : 29.0304;
    cell_leakage_power : 142.6;
    leakage_power () {
      when : "!A";
      value : 142.6;
    }
    leakage_power () {
      when : "A";
      value : 61.3;
    }
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      capacitance : 0.0062;
      rise_capacitance : 0.0064;
      fall_capacitance : 0.006;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "-0.358272, -0.311232, -0.278472, -0.224292, -0.133572, 0.017628, 0.269628", \
            "-0.359832, -0.312792, -0.280032, -0.225852, -0.135132, 0.016068, 0.268068", \
            "-0.36138, -0.31434, -0.28158, -0.2274, -0.13668, 0.01452, 0.26652", \
            "-0.364488, -0.317448, -0.284688, -0.230508, -0.139788, 0.011412, 0.263412", \
            "-0.370716, -0.323676, -0.290916, -0.236736, -0.146016, 0.005184, 0.257184", \
            "-0.38316, -0.33612, -0.30336, -0.24918, -0.15846, -0.00726, 0.24474", \
            "-0.408048, -0.361008, -0.328248, -0.274068, -0.183348, -0.032148, 0.219852" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.024458, 0.111818, 0.172658, 0.273278, 0.441758, 0.722558, 1.19056", \
            "0.026798, 0.114158, 0.174998, 0.275618, 0.444098, 0.724898, 1.1929", \
            "0.02912, 0.11648, 0.17732, 0.27794, 0.44642, 0.72722, 1.19522", \
            "0.033782, 0.121142, 0.181982, 0.282602, 0.451082, 0.731882, 1.19988", \
            "0.043124, 0.130484, 0.191324, 0.291944, 0.460424, 0.741224, 1.20922", \
            "0.06179, 0.14915, 0.20999, 0.31061, 0.47909, 0.75989, 1.22789", \
            "0.099122, 0.186482, 0.247322, 0.347942, 0.516422, 0.797222, 1.26522" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.21542, 0.26918, 0.30662, 0.36854, 0.47222, 0.64502, 0.93302", \
            "0.27002, 0.32378, 0.36122, 0.42314, 0.52682, 0.69962, 0.98762", \
            "0.3242, 0.37796, 0.4154, 0.47732, 0.581, 0.7538, 1.0418", \
            "0.43298, 0.48674, 0.52418, 0.5861, 0.68978, 0.86258, 1.15058", \
            "0.65096, 0.70472, 0.74216, 0.80408, 0.90776, 1.08056, 1.36856", \
            "1.0865, 1.14026, 1.1777, 1.23962, 1.3433, 1.5161, 1.8041", \
            "1.95758, 2.01134, 2.04878, 2.1107, 2.21438, 2.38718, 2.67518" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.018086, 0.083046, 0.128286, 0.203106, 0.328386, 0.537186, 0.885186", \
            "0.018866, 0.083826, 0.129066, 0.203886, 0.329166, 0.537966, 0.885966", \
            "0.01964, 0.0846, 0.12984, 0.20466, 0.32994, 0.53874, 0.88674", \
            "0.021194, 0.086154, 0.131394, 0.206214, 0.331494, 0.540294, 0.888294", \
            "0.024308, 0.089268, 0.134508, 0.209328, 0.334608, 0.543408, 0.891408", \
            "0.03053, 0.09549, 0.14073, 0.21555, 0.34083, 0.54963, 0.89763", \
            "0.042974, 0.107934, 0.153174, 0.227994, 0.353274, 0.562074, 0.910074" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "0.002108, 0.00211, 0.002111, 0.002114, 0.002118, 0.002125, 0.002137", \
            "0.002139, 0.002141, 0.002143, 0.002145, 0.002149, 0.002157, 0.002169", \
            "0.00217, 0.002172, 0.002173, 0.002176, 0.00218, 0.002188, 0.0022", \
            "0.002232, 0.002234, 0.002236, 0.002238, 0.002243, 0.00225, 0.002262", \
            "0.002356, 0.002359, 0.00236, 0.002363, 0.002367, 0.002374, 0.002386", \
            "0.002605, 0.002608, 0.002609, 0.002612, 0.002616, 0.002623, 0.002635", \
            "0.003103, 0.003105, 0.003107, 0.003109, 0.003114, 0.003121, 0.003133" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.003521, 0.003523, 0.003524, 0.003527, 0.003531, 0.003538, 0.00355", \
            "0.003606, 0.003609, 0.00361, 0.003613, 0.003617, 0.003624, 0.003636", \
            "0.003691, 0.003694, 0.003695, 0.003698, 0.003702, 0.003709, 0.003721", \
            "0.003862, 0.003865, 0.003866, 0.003869, 0.003873, 0.00388, 0.003892", \
            "0.004205, 0.004207, 0.004209, 0.004211, 0.004216, 0.004223, 0.004235", \
            "0.004889, 0.004892, 0.004893, 0.004896, 0.0049, 0.004907, 0.004919", \
            "0.006258, 0.00626, 0.006262, 0.006265, 0.006269, 0.006276, 0.006288" \
          );
        }
      }
    }
  }
}
