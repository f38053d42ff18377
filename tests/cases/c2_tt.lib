/* Hand-made test Liberty of ucC2: its tables are made up, not characterised.
   ==============================================================================
   c2_tt.lib : test library of the C-element model
   ============================================================================== */

library (ucslice_c2_test_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 0.8");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
  }
  cell (ucC2) {
    area : 14.5152;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0024;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0023;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.0900, 0.0981, 0.1196, 0.1681, 0.3029", \
            "0.0964, 0.1049, 0.1276, 0.1785, 0.3200", \
            "0.1093, 0.1186, 0.1434, 0.1992, 0.3542", \
            "0.1522, 0.1642, 0.1962, 0.2682, 0.4682", \
            "0.2594, 0.2782, 0.3282, 0.4407, 0.7532" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0369, 0.0526, 0.0943, 0.1883, 0.4493", \
            "0.0388, 0.0546, 0.0969, 0.1919, 0.4559", \
            "0.0425, 0.0587, 0.1019, 0.1991, 0.4691", \
            "0.0549, 0.0723, 0.1187, 0.2231, 0.5131", \
            "0.0859, 0.1063, 0.1607, 0.2831, 0.6231" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0763, 0.0825, 0.0992, 0.1367, 0.2410", \
            "0.0818, 0.0884, 0.1059, 0.1453, 0.2548", \
            "0.0928, 0.1000, 0.1192, 0.1624, 0.2824", \
            "0.1295, 0.1388, 0.1636, 0.2194, 0.3744", \
            "0.2212, 0.2358, 0.2746, 0.3619, 0.6044" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0291, 0.0410, 0.0727, 0.1441, 0.3423", \
            "0.0306, 0.0426, 0.0747, 0.1469, 0.3474", \
            "0.0337, 0.0460, 0.0788, 0.1526, 0.3576", \
            "0.0440, 0.0572, 0.0924, 0.1716, 0.3916", \
            "0.0698, 0.0852, 0.1264, 0.2191, 0.4766" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.0987, 0.1070, 0.1289, 0.1783, 0.3156", \
            "0.1058, 0.1144, 0.1375, 0.1893, 0.3333", \
            "0.1199, 0.1293, 0.1545, 0.2112, 0.3687", \
            "0.1668, 0.1789, 0.2113, 0.2842, 0.4867", \
            "0.2840, 0.3029, 0.3533, 0.4667, 0.7817" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0377, 0.0535, 0.0956, 0.1905, 0.4540", \
            "0.0395, 0.0555, 0.0982, 0.1941, 0.4606", \
            "0.0432, 0.0596, 0.1032, 0.2013, 0.4738", \
            "0.0556, 0.0732, 0.1200, 0.2253, 0.5178", \
            "0.0867, 0.1072, 0.1620, 0.2853, 0.6278" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0847, 0.0911, 0.1082, 0.1467, 0.2534", \
            "0.0908, 0.0976, 0.1155, 0.1558, 0.2678", \
            "0.1031, 0.1104, 0.1300, 0.1741, 0.2966", \
            "0.1437, 0.1532, 0.1784, 0.2351, 0.3926", \
            "0.2455, 0.2602, 0.2994, 0.3876, 0.6326" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0297, 0.0418, 0.0739, 0.1462, 0.3469", \
            "0.0313, 0.0434, 0.0759, 0.1490, 0.3520", \
            "0.0343, 0.0468, 0.0800, 0.1547, 0.3622", \
            "0.0447, 0.0580, 0.0936, 0.1737, 0.3962", \
            "0.0704, 0.0860, 0.1276, 0.2212, 0.4812" \
          );
        }
      }
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
  }
}
