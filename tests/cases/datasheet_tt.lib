/* ==============================================================================
   datasheet_tt.lib : C-element test library of the datasheet writer, tt
   ==============================================================================

   Every table entry is its table's base plus 0.01 per row and 0.001 per column,
   and no two tables share a base, so an entry read from the wrong position,
   the wrong table or the wrong arc shows up as a different number. The
   leakage_power of each state is a round current at 1.2 V, and
   cell_leakage_power is the mean of the two rest states. */

library (ucslice_datasheet_tt) {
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
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (ucC2) {
    area : 12.096;
    cell_leakage_power : 40.5;
    leakage_power () {
      when : "!A&!B&!Z";
      value : 36;
    }
    leakage_power () {
      when : "!A&B&!Z";
      value : 120.6;
    }
    leakage_power () {
      when : "!A&B&Z";
      value : 96;
    }
    leakage_power () {
      when : "A&!B&!Z";
      value : 211.2;
    }
    leakage_power () {
      when : "A&!B&Z";
      value : 151.2;
    }
    leakage_power () {
      when : "A&B&Z";
      value : 45;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : IQ;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (Z) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.2000, 0.2010, 0.2020", \
                  "0.2100, 0.2110, 0.2120", \
                  "0.2200, 0.2210, 0.2220");
        }
        rise_transition (delay_3x3) {
          values ("0.3000, 0.3010, 0.3020", \
                  "0.3100, 0.3110, 0.3120", \
                  "0.3200, 0.3210, 0.3220");
        }
        cell_fall (delay_3x3) {
          values ("0.4000, 0.4010, 0.4020", \
                  "0.4100, 0.4110, 0.4120", \
                  "0.4200, 0.4210, 0.4220");
        }
        fall_transition (delay_3x3) {
          values ("0.5000, 0.5010, 0.5020", \
                  "0.5100, 0.5110, 0.5120", \
                  "0.5200, 0.5210, 0.5220");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.6000, 0.6010, 0.6020", \
                  "0.6100, 0.6110, 0.6120", \
                  "0.6200, 0.6210, 0.6220");
        }
        rise_transition (delay_3x3) {
          values ("0.7000, 0.7010, 0.7020", \
                  "0.7100, 0.7110, 0.7120", \
                  "0.7200, 0.7210, 0.7220");
        }
        cell_fall (delay_3x3) {
          values ("0.8000, 0.8010, 0.8020", \
                  "0.8100, 0.8110, 0.8120", \
                  "0.8200, 0.8210, 0.8220");
        }
        fall_transition (delay_3x3) {
          values ("0.9000, 0.9010, 0.9020", \
                  "0.9100, 0.9110, 0.9120", \
                  "0.9200, 0.9210, 0.9220");
        }
      }
    }
  }
}
