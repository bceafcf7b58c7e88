/* reader tests: unequal rise and fall thresholds, a slew derate of 0.6 and a 3x3 inverter whose corners all differ */
library (liberty_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.6;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5, 1");
    index_2 ("0.001, 0.1, 0.2");
  }
  cell (small_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
  cell (small_inv) {
    /* fall_capacitance_range is left out on purpose */
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.0019, 0.0023);
      fall_capacitance : 0.0019;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ( \
            "1.0, 2.0, 4.0", \
            "1.5, 3.0, 6.5", \
            "2.5, 5.5, 9.0" \
          );
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.95");
        }
      }
    }
  }
}
