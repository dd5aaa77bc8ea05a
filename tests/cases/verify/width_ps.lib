library (units_ps) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (width_4) {
    variable_1 : related_pin_transition;
    index_1 ("10, 500, 1800, 2500");
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          values ("110, 300, 480, 610");
        }
        fall_constraint (width_4) {
          index_1 ("10, 500, 1000, 2500");
          values ("135, 250, 330, 440");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_4) {
          values ("90, 260, 450, 565");
        }
      }
    }
  }
}
