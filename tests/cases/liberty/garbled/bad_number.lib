library (number_demo) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv_demo) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.011, 0.022, 0.033", \
            "0.044, 1.2.3, 0.066" \
          );
        }
      }
    }
  }
}
