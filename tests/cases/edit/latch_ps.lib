/* A latch in ps, fF, nW and mV */
library (edit_ps) {
  comment : "hand-written edit case";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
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
  nom_voltage : 1200;
  operating_conditions (edit_tt) {
    process : 1;
    temperature : 25;
    voltage : 1200;
  }
  default_operating_conditions : edit_tt;
  voltage_map (VDD, 1200);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 100");
    index_2 ("1, 10");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 100");
    index_2 ("20, 200");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (demo_latch) {
    area : 30.25;
    cell_leakage_power : 0.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "GATE";
      value : 0.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!GATE";
      value : 0.6;
      related_pg_pin : VDD;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 2.3;
      max_transition : 2500;
      min_pulse_width_high : 95;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.9;
      rise_capacitance : 1.95;
      rise_capacitance_range (1.7, 1.95);
      fall_capacitance : 1.85;
      fall_capacitance_range (1.6, 1.85);
      max_transition : 2500;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("10, 100");
          index_2 ("20, 200");
          values ("44, 37", "58, 49");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 100");
          index_2 ("20, 200");
          values ("63, 54", "82, 71");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("-14, -8", "-26, -19");
        }
        fall_constraint (constraint_2x2) {
          values ("-11, -6", "-23, -16");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 300;
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          index_1 ("10, 40, 100");
          index_2 ("1, 10");
          values ("81, 93", "88, 101", "104, 119");
        }
        cell_fall (delay_3x2) {
          index_1 ("10, 40, 100");
          index_2 ("1, 10");
          values ("76, 87", "84, 96", "99, 113");
        }
        rise_transition (delay_3x2) {
          values ("21, 46", "23, 50", "27, 55");
        }
        fall_transition (delay_3x2) {
          values ("17, 39", "19, 42", "24, 47");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("67, 78", "86, 98");
        }
        cell_fall (delay_2x2) {
          values ("61, 72", "79, 91");
        }
        rise_transition (delay_2x2) {
          values ("18, 43", "22, 48");
        }
        fall_transition (delay_2x2) {
          values ("15, 36", "20, 41");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_2x2) {
          values ("2900000, 3050000", "3350000, 3600000");
        }
        fall_power (power_2x2) {
          values ("2450000, 2650000", "2950000, 3150000");
        }
      }
    }
  }
}
