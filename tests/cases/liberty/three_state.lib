library (tristate_demo) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (ebuf_demo) {
    area : 14.5152;
    pin (A) {
      direction : "input";
      capacitance : 0.0022;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("0.12");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (scalar) {
          values ("0.08");
        }
      }
    }
  }
}
