/* Hand-made test Liberty of ucEMC8_CC: its tables are made up, not characterised.
   ==============================================================================
   emc8cc_tt.lib : test library of the EMC8 state module model
   ============================================================================== */

library (ucslice_emc8cc_test_tt) {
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
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.002, 0.008");
  }
  cell (ucEMC8_CC) {
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (I1) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I2) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I3) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I4) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I5) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I6) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I7) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (I8) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "I1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2410, 0.2890", "0.2630, 0.3110"); }
        cell_fall (delay_2x2) { values ("0.1980, 0.2370", "0.2190, 0.2580"); }
      }
      timing () {
        related_pin : "I2";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2420, 0.2900", "0.2640, 0.3120"); }
        cell_fall (delay_2x2) { values ("0.1990, 0.2380", "0.2200, 0.2590"); }
      }
      timing () {
        related_pin : "I3";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2430, 0.2910", "0.2650, 0.3130"); }
        cell_fall (delay_2x2) { values ("0.2000, 0.2390", "0.2210, 0.2600"); }
      }
      timing () {
        related_pin : "I4";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2440, 0.2920", "0.2660, 0.3140"); }
        cell_fall (delay_2x2) { values ("0.2010, 0.2400", "0.2220, 0.2610"); }
      }
      timing () {
        related_pin : "I5";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2450, 0.2930", "0.2670, 0.3150"); }
        cell_fall (delay_2x2) { values ("0.2020, 0.2410", "0.2230, 0.2620"); }
      }
      timing () {
        related_pin : "I6";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2460, 0.2940", "0.2680, 0.3160"); }
        cell_fall (delay_2x2) { values ("0.2030, 0.2420", "0.2240, 0.2630"); }
      }
      timing () {
        related_pin : "I7";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2470, 0.2950", "0.2690, 0.3170"); }
        cell_fall (delay_2x2) { values ("0.2040, 0.2430", "0.2250, 0.2640"); }
      }
      timing () {
        related_pin : "I8";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2480, 0.2960", "0.2700, 0.3180"); }
        cell_fall (delay_2x2) { values ("0.2050, 0.2440", "0.2260, 0.2650"); }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "I1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2610, 0.3020", "0.2820, 0.3230"); }
        cell_fall (delay_2x2) { values ("0.3050, 0.3470", "0.3270, 0.3690"); }
      }
      timing () {
        related_pin : "I2";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2620, 0.3030", "0.2830, 0.3240"); }
        cell_fall (delay_2x2) { values ("0.3060, 0.3480", "0.3280, 0.3700"); }
      }
      timing () {
        related_pin : "I3";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2630, 0.3040", "0.2840, 0.3250"); }
        cell_fall (delay_2x2) { values ("0.3070, 0.3490", "0.3290, 0.3710"); }
      }
      timing () {
        related_pin : "I4";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2640, 0.3050", "0.2850, 0.3260"); }
        cell_fall (delay_2x2) { values ("0.3080, 0.3500", "0.3300, 0.3720"); }
      }
      timing () {
        related_pin : "I5";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2650, 0.3060", "0.2860, 0.3270"); }
        cell_fall (delay_2x2) { values ("0.3090, 0.3510", "0.3310, 0.3730"); }
      }
      timing () {
        related_pin : "I6";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2660, 0.3070", "0.2870, 0.3280"); }
        cell_fall (delay_2x2) { values ("0.3100, 0.3520", "0.3320, 0.3740"); }
      }
      timing () {
        related_pin : "I7";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2670, 0.3080", "0.2880, 0.3290"); }
        cell_fall (delay_2x2) { values ("0.3110, 0.3530", "0.3330, 0.3750"); }
      }
      timing () {
        related_pin : "I8";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.2680, 0.3090", "0.2890, 0.3300"); }
        cell_fall (delay_2x2) { values ("0.3120, 0.3540", "0.3340, 0.3760"); }
      }
    }
    statetable ("I1 I2 I3 I4 I5 I6 I7 I8", "IQ") {
      table : "H H H H H H H H : - : H, \
               L L L L L L L L : - : L, \
               L H - - - - - - : - : N, \
               H L - - - - - - : - : N, \
               L - H - - - - - : - : N, \
               H - L - - - - - : - : N, \
               L - - H - - - - : - : N, \
               H - - L - - - - : - : N, \
               L - - - H - - - : - : N, \
               H - - - L - - - : - : N, \
               L - - - - H - - : - : N, \
               H - - - - L - - : - : N, \
               L - - - - - H - : - : N, \
               H - - - - - L - : - : N, \
               L - - - - - - H : - : N, \
               H - - - - - - L : - : N";
    }
  }
}
