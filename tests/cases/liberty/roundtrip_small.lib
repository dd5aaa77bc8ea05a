/* Two small cells for the OpenSTA round trip */
library (roundtrip_demo) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_demo) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_demo;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (inv_demo) {
    area : 5.4432;
    cell_leakage_power : 120.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 140.25;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 100.75;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.0213, 0.41253", \
                  "0.0871, 0.5032");
        }
        rise_transition (delay_2x2) {
          values ("0.0154, 0.6217", \
                  "0.1102, 0.6498");
        }
        cell_fall (delay_2x2) {
          values ("0.0187, 0.3364", \
                  "0.0795, 0.4311");
        }
        fall_transition (delay_2x2) {
          values ("0.0121, 0.4876", \
                  "0.0943, 0.5129");
        }
      }
    }
  }
  cell (nand_demo) {
    area : 7.2576;
    cell_leakage_power : 210.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 250.5;
      when : "!A&!B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 180.5;
      when : "A&B";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0026;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.0262, 0.5183", \
                  "0.0934, 0.6071");
        }
        rise_transition (delay_2x2) {
          values ("0.0168, 0.7302", \
                  "0.1187, 0.7561");
        }
        cell_fall (delay_2x2) {
          values ("0.0231, 0.4402", \
                  "0.0867, 0.5290");
        }
        fall_transition (delay_2x2) {
          values ("0.0136, 0.4951", \
                  "0.0968, 0.5204");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.0281, 0.5247", \
                  "0.0958, 0.6133");
        }
        rise_transition (delay_2x2) {
          values ("0.0171, 0.7316", \
                  "0.1193, 0.7578");
        }
        cell_fall (delay_2x2) {
          values ("0.0249, 0.4476", \
                  "0.0889, 0.5362");
        }
        fall_transition (delay_2x2) {
          values ("0.0139, 0.4967", \
                  "0.0972, 0.5221");
        }
      }
    }
  }
}
