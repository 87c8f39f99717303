/* A made-up three-state buffer in the layout adapttables writes, for the
   three-state recheck. Both disable groups hold the same tables. */
library (three_state_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell ("ebufn") {
    pin ("A") {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0024;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.007;
      rise_capacitance : 0.007;
      fall_capacitance : 0.0068;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00625;
      rise_capacitance : 0.00625;
      fall_capacitance : 0.00575;
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.2");
          values ("0.035, 0.3", "0.2, 0.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.2");
          values ("0.023, 0.25", "0.3, 0.44");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.2");
          values ("0.035, 0.3", "0.2, 0.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.2");
          values ("0.023, 0.25", "0.3, 0.44");
        }
      }
    }
  }
}
