/* ==============================================================================
   hitlat_views_ss.lib : hit latch test library of the Verilog and datasheet writers, ss
   ==============================================================================

   The hit latch of the tt test library in picoseconds, femtofarads and
   nanowatts, so a unit that is not converted shows up, with the load as the
   first variable of the delay tables and the related pin's slew as the first
   variable of the race tables. Every table entry is its table's base plus 10
   per row and 1 per column, and the bases differ from those at tt. */

library (ucslice_hitlat_ss) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,ff);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("2, 5, 20");
    index_2 ("20, 80, 250");
  }
  lu_table_template (race_2x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("80, 250");
    index_2 ("20, 50, 80");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("20, 50, 80, 250");
  }
  cell (ucHITLAT) {
    area : 9.6768;
    cell_leakage_power : 0.1575;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("HIT RST", "IQ") {
      table : "L L : - : N, \
               H L : - : H, \
               - H : - : L";
    }
    pin (IQ) {
      direction : internal;
      internal_node : IQ;
    }
    pin (HIT) {
      direction : "input";
      capacitance : 2.2;
      timing () {
        related_pin : "HIT";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("1060, 1061, 1062, 1063");
        }
      }
    }
    pin (RST) {
      direction : "input";
      capacitance : 1.8;
      timing () {
        related_pin : "RST";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("1070, 1071, 1072, 1073");
        }
      }
      timing () {
        related_pin : "HIT";
        timing_type : recovery_falling;
        fall_constraint (race_2x3) {
          values ("1080, 1081, 1082", \
                  "1090, 1091, 1092");
        }
      }
      timing () {
        related_pin : "HIT";
        timing_type : removal_falling;
        fall_constraint (race_2x3) {
          values ("1020, 1021, 1022", \
                  "1030, 1031, 1032");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "HIT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1150, 1151, 1152", \
                  "1160, 1161, 1162", \
                  "1170, 1171, 1172");
        }
        rise_transition (delay_3x3) {
          values ("1250, 1251, 1252", \
                  "1260, 1261, 1262", \
                  "1270, 1271, 1272");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1350, 1351, 1352", \
                  "1360, 1361, 1362", \
                  "1370, 1371, 1372");
        }
        rise_transition (delay_3x3) {
          values ("1450, 1451, 1452", \
                  "1460, 1461, 1462", \
                  "1470, 1471, 1472");
        }
        cell_fall (delay_3x3) {
          values ("1550, 1551, 1552", \
                  "1560, 1561, 1562", \
                  "1570, 1571, 1572");
        }
        fall_transition (delay_3x3) {
          values ("1650, 1651, 1652", \
                  "1660, 1661, 1662", \
                  "1670, 1671, 1672");
        }
      }
    }
  }
}
