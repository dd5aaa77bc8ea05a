// A table row split inside its quotes
library (row_demo) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (inv_demo) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ( \
            "0.011, 0.022, \
             0.033", \
            "0.044, 0.055, 0.066" \
          );
        }
      }
    }
  }
}
