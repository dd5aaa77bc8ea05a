/* Two cells out of name order, with a driver waveform and CCS noise currents, in ns, pF and uA */
library (edit_waveform) {
  comment : "hand-written edit case";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (edit_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : edit_tt;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (driver_waveform_2x3) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 0.1");
    index_2 ("0.1, 0.5, 0.9");
  }
  lu_table_template (ccsn_dc_3x3) {
    variable_1 : input_voltage;
    variable_2 : output_voltage;
    index_1 ("0, 0.6, 1.2");
    index_2 ("0, 0.6, 1.2");
  }
  normalized_driver_waveform (driver_waveform_2x3) {
    driver_waveform_name : ramp;
    index_1 ("0.01, 0.1");
    index_2 ("0.1, 0.5, 0.9");
    values ("0.00125, 0.00625, 0.01125", "0.0125, 0.0625, 0.1125");
  }
  cell (demo_inv_x2) {
    area : 7.25;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      driver_waveform_rise : ramp;
      driver_waveform_fall : ramp;
      ccsn_first_stage () {
        is_needed : true;
        is_inverting : true;
        miller_cap_rise : 0.00061;
        miller_cap_fall : 0.00022;
        dc_current (ccsn_dc_3x3) {
          index_1 ("0, 0.6, 1.2");
          index_2 ("0, 0.6, 1.2");
          values ("0.15, -41.5, -83.25", "37.5, 0.35, -29.75", "71.25, 33.5, -0.45");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.12;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.021, 0.034", "0.047, 0.062");
        }
        rise_transition (delay_2x2) {
          values ("0.013, 0.029", "0.071, 0.086");
        }
        cell_fall (delay_2x2) {
          values ("0.017, 0.028", "0.039, 0.053");
        }
        fall_transition (delay_2x2) {
          values ("0.011, 0.024", "0.066, 0.079");
        }
      }
    }
  }
  cell (demo_buf_x1) {
    area : 5.75;
    pin (A) {
      direction : input;
      capacitance : 0.0017;
      ccsn_first_stage () {
        is_needed : true;
        is_inverting : true;
        miller_cap_rise : 0.00033;
        miller_cap_fall : 0.00014;
        dc_current (ccsn_dc_3x3) {
          index_1 ("0, 0.6, 1.2");
          index_2 ("0, 0.6, 1.2");
          values ("0.25, -21.5, -43.75", "19.25, 0.55, -15.5", "36.75, 17.25, -0.65");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.09;
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.041, 0.058", "0.073, 0.091");
        }
        rise_transition (delay_2x2) {
          values ("0.016, 0.031", "0.069, 0.084");
        }
        cell_fall (delay_2x2) {
          values ("0.044, 0.057", "0.068, 0.082");
        }
        fall_transition (delay_2x2) {
          values ("0.014, 0.027", "0.064, 0.077");
        }
      }
    }
  }
}
