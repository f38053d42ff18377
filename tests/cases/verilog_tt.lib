/* ==============================================================================
   verilog_tt.lib : test library of the Verilog writer
   ==============================================================================

   Every table entry is its table's base plus 0.01 per row and 0.001 per column,
   and no two tables share a base, so an entry read from the wrong position,
   the wrong table or the wrong arc shows up as a different number. */

library (ucslice_test_tt) {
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
    index_1 ("0.01, 0.08, 0.2, 0.5, 1");
    index_2 ("0.001, 0.01, 0.03, 0.06, 0.1");
  }
  cell (ucINV_X1) {
    area : 9.6768;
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
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.1000, 0.1010, 0.1020, 0.1030, 0.1040", \
            "0.1100, 0.1110, 0.1120, 0.1130, 0.1140", \
            "0.1200, 0.1210, 0.1220, 0.1230, 0.1240", \
            "0.1300, 0.1310, 0.1320, 0.1330, 0.1340", \
            "0.1400, 0.1410, 0.1420, 0.1430, 0.1440" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.2000, 0.2010, 0.2020, 0.2030, 0.2040", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3000, 0.3010, 0.3020, 0.3030, 0.3040", \
            "0.3100, 0.3110, 0.3120, 0.3130, 0.3140", \
            "0.3200, 0.3210, 0.3220, 0.3230, 0.3240", \
            "0.3300, 0.3310, 0.3320, 0.3330, 0.3340", \
            "0.3400, 0.3410, 0.3420, 0.3430, 0.3440" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.4000, 0.4010, 0.4020, 0.4030, 0.4040", \
            "0.4100, 0.4110, 0.4120, 0.4130, 0.4140", \
            "0.4200, 0.4210, 0.4220, 0.4230, 0.4240", \
            "0.4300, 0.4310, 0.4320, 0.4330, 0.4340", \
            "0.4400, 0.4410, 0.4420, 0.4430, 0.4440" \
          );
        }
      }
    }
  }
  cell (ucTEST2) {
    area : 11.6122;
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
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.5000, 0.5010, 0.5020, 0.5030, 0.5040", \
            "0.5100, 0.5110, 0.5120, 0.5130, 0.5140", \
            "0.5200, 0.5210, 0.5220, 0.5230, 0.5240", \
            "0.5300, 0.5310, 0.5320, 0.5330, 0.5340", \
            "0.5400, 0.5410, 0.5420, 0.5430, 0.5440" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.6000, 0.6010, 0.6020, 0.6030, 0.6040", \
            "0.6100, 0.6110, 0.6120, 0.6130, 0.6140", \
            "0.6200, 0.6210, 0.6220, 0.6230, 0.6240", \
            "0.6300, 0.6310, 0.6320, 0.6330, 0.6340", \
            "0.6400, 0.6410, 0.6420, 0.6430, 0.6440" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.7000, 0.7010, 0.7020, 0.7030, 0.7040", \
            "0.7100, 0.7110, 0.7120, 0.7130, 0.7140", \
            "0.7200, 0.7210, 0.7220, 0.7230, 0.7240", \
            "0.7300, 0.7310, 0.7320, 0.7330, 0.7340", \
            "0.7400, 0.7410, 0.7420, 0.7430, 0.7440" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.8000, 0.8010, 0.8020, 0.8030, 0.8040", \
            "0.8100, 0.8110, 0.8120, 0.8130, 0.8140", \
            "0.8200, 0.8210, 0.8220, 0.8230, 0.8240", \
            "0.8300, 0.8310, 0.8320, 0.8330, 0.8340", \
            "0.8400, 0.8410, 0.8420, 0.8430, 0.8440" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.09, 0.25, 0.6, 1.2");
          index_2 ("0.002, 0.02, 0.04, 0.07, 0.12");
          values ( \
            "0.9000, 0.9010, 0.9020, 0.9030, 0.9040", \
            "0.9100, 0.9110, 0.9120, 0.9130, 0.9140", \
            "0.9200, 0.9210, 0.9220, 0.9230, 0.9240", \
            "0.9300, 0.9310, 0.9320, 0.9330, 0.9340", \
            "0.9400, 0.9410, 0.9420, 0.9430, 0.9440" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.09, 0.25, 0.6, 1.2");
          index_2 ("0.002, 0.02, 0.04, 0.07, 0.12");
          values ( \
            "1.0000, 1.0010, 1.0020, 1.0030, 1.0040", \
            "1.0100, 1.0110, 1.0120, 1.0130, 1.0140", \
            "1.0200, 1.0210, 1.0220, 1.0230, 1.0240", \
            "1.0300, 1.0310, 1.0320, 1.0330, 1.0340", \
            "1.0400, 1.0410, 1.0420, 1.0430, 1.0440" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.09, 0.25, 0.6, 1.2");
          index_2 ("0.002, 0.02, 0.04, 0.07, 0.12");
          values ( \
            "1.1000, 1.1010, 1.1020, 1.1030, 1.1040", \
            "1.1100, 1.1110, 1.1120, 1.1130, 1.1140", \
            "1.1200, 1.1210, 1.1220, 1.1230, 1.1240", \
            "1.1300, 1.1310, 1.1320, 1.1330, 1.1340", \
            "1.1400, 1.1410, 1.1420, 1.1430, 1.1440" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.09, 0.25, 0.6, 1.2");
          index_2 ("0.002, 0.02, 0.04, 0.07, 0.12");
          values ( \
            "1.2000, 1.2010, 1.2020, 1.2030, 1.2040", \
            "1.2100, 1.2110, 1.2120, 1.2130, 1.2140", \
            "1.2200, 1.2210, 1.2220, 1.2230, 1.2240", \
            "1.2300, 1.2310, 1.2320, 1.2330, 1.2340", \
            "1.2400, 1.2410, 1.2420, 1.2430, 1.2440" \
          );
        }
      }
    }
  }
  cell (ucTESTHI) {
    area : 4.8384;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "1";
    }
  }
  cell (ucFILL) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
}
