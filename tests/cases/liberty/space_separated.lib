/* Lists separated by spaces alone */
library (space_demo) {
  delay_model : table_lookup;
  capacitive_load_unit (1 pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  voltage_map (VDD 1.2);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01 0.5");
    index_2 ("0.001  0.01 0.1");
  }
  cell (inv_demo) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("0.0213 0.1102 0.41253", "0.0871 0.1544 0.5032");
        }
        rise_transition (delay_2x3) {
          values ("0.0154, 0.0731, 0.6217" \
                  "0.1102, 0.1309, 0.6498");
        }
        cell_fall (delay_2x3) {
          values ("0.0187,0.0893,0.3364" "0.0795 ,0.1311 , 0.4311");
        }
        fall_transition (delay_2x3) {
          values (" 0.0121 0.0610 0.4876 " \
                  " 0.0943 0.1102 0.5129 ");
        }
      }
    }
  }
}
