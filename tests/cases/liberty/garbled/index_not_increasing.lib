library (index_not_increasing_demo) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (delay_2x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.016, 0.064");
  }
  cell (inv_demo) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x7) {
          values ( \
            "0.021, 0.034, 0.047, 0.061, 0.088, 0.142, 0.251", \
            "0.087, 0.101, 0.116, 0.131, 0.159, 0.214, 0.323" \
          );
        }
      }
    }
  }
}
