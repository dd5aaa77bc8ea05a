library (truncated_demo) {
  time_unit : "1ns";
  cell (inv_demo) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x2) {
          values ( \
            "0.011, 0.022", \
            "0.033, 0.0