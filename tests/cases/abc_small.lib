/* Small Liberty of one cell, each table matching its template */
library (zc_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (zc_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
  }
  cell (zc_case_1) {
    area : 3.6288;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zc_delay_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.02, 0.1, 0.6", "0.3, 0.5, 1.1");
        }
        rise_transition (zc_delay_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.02, 0.2, 1.3", "0.4, 0.5, 1.4");
        }
        cell_fall (zc_delay_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.02, 0.1, 0.6", "0.3, 0.5, 1.1");
        }
        fall_transition (zc_delay_2x3) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.02, 0.2, 1.3", "0.4, 0.5, 1.4");
        }
      }
    }
  }
}
