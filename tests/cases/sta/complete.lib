library ("sta_case") {
  /* Made-up library for the OpenSTA arcs check, with invented values. */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("case_nand2") {
    area : 2;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.4", "0.1, 0.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.4", "0.1, 0.5");
        }
      }
    }
  }
  cell ("case_ebufn") {
    area : 3;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.4", "0.1, 0.5");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.4", "0.1, 0.5");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.4", "0.1, 0.5");
        }
      }
    }
  }
}
