library (brace_demo) {
  time_unit : "1ns";
  cell (inv_demo) {
    area : 5.4432;
  }
  }
  cell (buf_demo) {
    area : 7.2576;
  }
}
