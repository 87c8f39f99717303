library ("sta_flop_case") {
  /* Copy of flop.lib without the CLK to Q group, for the OpenSTA arcs check. */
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
  cell ("case_dfrbp") {
    area : 20;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
    pin ("Q_N") {
      direction : "output";
      function : "IQ_N";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.2, 0.4", "0.3, 0.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.2, 0.3", "0.3, 0.4");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.5", "0.06, 0.5");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.4", "0.05, 0.4");
        }
      }
    }
  }
}
