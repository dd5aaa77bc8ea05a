library (bus_demo) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  type (bus4) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
    downto : true;
  }
  cell (latch4_demo) {
    area : 40.0;
    bus (D) {
      bus_type : bus4;
      direction : input;
      capacitance : 0.002;
      pin (D[0]) {
        capacitance : 0.0021;
      }
      pin (D[3:1]) {
        capacitance : 0.0019;
      }
    }
  }
}
