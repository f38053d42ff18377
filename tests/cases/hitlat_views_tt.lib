/* ==============================================================================
   hitlat_views_tt.lib : hit latch test library of the Verilog and datasheet writers, tt
   ==============================================================================

   Hand-made in the kit's layout. Every table entry is its table's base plus
   0.01 per row and 0.001 per column, and no two tables share a base, so an
   entry read from the wrong position, the wrong table or the wrong arc shows
   up as a different number. The path delays are read at the slew 0.08 ns,
   which the constraint grids hold at other positions than the delay grid,
   and at another position on each axis of the race tables. */

library (ucslice_hitlat_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25");
    index_2 ("0.002, 0.005, 0.02");
  }
  lu_table_template (race_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.05, 0.08");
    index_2 ("0.08, 0.25");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.08, 0.25");
  }
  cell (ucHITLAT) {
    area : 9.6768;
    cell_leakage_power : 52.5;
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
      capacitance : 0.0021;
      timing () {
        related_pin : "HIT";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("0.0600, 0.0610, 0.0620, 0.0630");
        }
      }
    }
    pin (RST) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "RST";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("0.0700, 0.0710, 0.0720, 0.0730");
        }
      }
      timing () {
        related_pin : "HIT";
        timing_type : recovery_falling;
        fall_constraint (race_3x2) {
          values ("0.0800, 0.0810", \
                  "0.0900, 0.0910", \
                  "0.1000, 0.1010");
        }
      }
      timing () {
        related_pin : "HIT";
        timing_type : removal_falling;
        fall_constraint (race_3x2) {
          values ("0.0200, 0.0210", \
                  "0.0300, 0.0310", \
                  "0.0400, 0.0410");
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
          values ("0.1500, 0.1510, 0.1520", \
                  "0.1600, 0.1610, 0.1620", \
                  "0.1700, 0.1710, 0.1720");
        }
        rise_transition (delay_3x3) {
          values ("0.2500, 0.2510, 0.2520", \
                  "0.2600, 0.2610, 0.2620", \
                  "0.2700, 0.2710, 0.2720");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.3500, 0.3510, 0.3520", \
                  "0.3600, 0.3610, 0.3620", \
                  "0.3700, 0.3710, 0.3720");
        }
        rise_transition (delay_3x3) {
          values ("0.4500, 0.4510, 0.4520", \
                  "0.4600, 0.4610, 0.4620", \
                  "0.4700, 0.4710, 0.4720");
        }
        cell_fall (delay_3x3) {
          values ("0.5500, 0.5510, 0.5520", \
                  "0.5600, 0.5610, 0.5620", \
                  "0.5700, 0.5710, 0.5720");
        }
        fall_transition (delay_3x3) {
          values ("0.6500, 0.6510, 0.6520", \
                  "0.6600, 0.6610, 0.6620", \
                  "0.6700, 0.6710, 0.6720");
        }
      }
    }
  }
}
