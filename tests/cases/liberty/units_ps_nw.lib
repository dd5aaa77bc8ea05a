library (units_ps_demo) {
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1ps";
  voltage_unit : "1mV";
  default_max_transition : 2507.4;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1.0;
  cell (inv_demo) {
    cell_leakage_power : 0.158296;
    pin (A) {
      capacitance : 2.1;
    }
  }
}
