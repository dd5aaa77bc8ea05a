library (units_ps) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 100, 1000");
    index_2 ("10, 100, 1000");
  }
  cell (sg13g2_dfrbpq_2) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("100, 80, 40", \
                  "150, 120, 70", \
                  "400, 360, 300");
        }
      }
    }
  }
}
