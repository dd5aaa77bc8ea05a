/* Latin-1 text: résumé of a µm process at 25 °C */
library (latin1_demo) {
  comment : "Straße à 25 °C";
  date : "café été";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (inv_demo) { /* naïve « cell » */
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
        cell_rise (scalar) {
          values ("0.0213");
        }
        rise_transition (scalar) {
          values ("0.0154");
        }
        cell_fall (scalar) {
          values ("0.0187");
        }
        fall_transition (scalar) {
          values ("0.0121");
        }
      }
    }
  }
}
