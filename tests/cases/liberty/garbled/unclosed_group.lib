library (unclosed_demo) {
  time_unit : "1ns";
  cell (inv_demo) {
    area : 5.4432;
    pin (A) {
      direction : input;
  }
}
