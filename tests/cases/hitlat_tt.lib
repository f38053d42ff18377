/* ucHITLAT pulse widths for the contest bench tests, stated by hand */
library (hitlat_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 27;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (mpw_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.25, 2.5");
  }
  cell (ucHITLAT) {
    area : 10;
    pin (HIT) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "HIT";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.02, 0.25, 2.5");
          values ("0.15, 0.3, 1.2");
        }
      }
    }
    pin (RST) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "RST";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          index_1 ("0.02, 0.25, 2.5");
          values ("0.13, 0.28, 1.1");
        }
      }
    }
    pin (Q) {
      direction : output;
    }
  }
}
