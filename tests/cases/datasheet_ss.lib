/* ==============================================================================
   datasheet_ss.lib : C-element test library of the datasheet writer, ss
   ==============================================================================

   The C-element of the tt test library in picoseconds, femtofarads and
   nanowatts, so a unit that is not converted shows up, and with the load as
   the first table variable. Every table entry is its table's base plus 10 per
   row and 1 per column, and the bases differ from those at tt. The
   leakage_power groups are in the reverse order of those at tt. */

library (ucslice_datasheet_ss) {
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
    index_1 ("2, 10, 40");
    index_2 ("20, 80, 250");
  }
  cell (ucC2) {
    area : 12.096;
    cell_leakage_power : 0.2345;
    leakage_power () {
      when : "A&B&Z";
      value : 0.253;
    }
    leakage_power () {
      when : "A&!B&Z";
      value : 1.296;
    }
    leakage_power () {
      when : "A&!B&!Z";
      value : 0.972;
    }
    leakage_power () {
      when : "!A&B&Z";
      value : 0.756;
    }
    leakage_power () {
      when : "!A&B&!Z";
      value : 1.134;
    }
    leakage_power () {
      when : "!A&!B&!Z";
      value : 0.216;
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
      capacitance : 3.3;
    }
    pin (B) {
      direction : "input";
      capacitance : 3.4;
    }
    pin (Z) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1200, 1201, 1202", \
                  "1210, 1211, 1212", \
                  "1220, 1221, 1222");
        }
        rise_transition (delay_3x3) {
          values ("1300, 1301, 1302", \
                  "1310, 1311, 1312", \
                  "1320, 1321, 1322");
        }
        cell_fall (delay_3x3) {
          values ("1400, 1401, 1402", \
                  "1410, 1411, 1412", \
                  "1420, 1421, 1422");
        }
        fall_transition (delay_3x3) {
          values ("1500, 1501, 1502", \
                  "1510, 1511, 1512", \
                  "1520, 1521, 1522");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1600, 1601, 1602", \
                  "1610, 1611, 1612", \
                  "1620, 1621, 1622");
        }
        rise_transition (delay_3x3) {
          values ("1700, 1701, 1702", \
                  "1710, 1711, 1712", \
                  "1720, 1721, 1722");
        }
        cell_fall (delay_3x3) {
          values ("1800, 1801, 1802", \
                  "1810, 1811, 1812", \
                  "1820, 1821, 1822");
        }
        fall_transition (delay_3x3) {
          values ("1900, 1901, 1902", \
                  "1910, 1911, 1912", \
                  "1920, 1921, 1922");
        }
      }
    }
  }
}
