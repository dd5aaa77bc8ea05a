library (string_demo) {
  time_unit : "1ns";
  cell (inv_demo) {
    pin (Y) {
      function : "!A;
    }
  }
}
