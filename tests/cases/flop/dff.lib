/* A made-up flip-flop in the layout adapttables writes, for the flip-flop
   recheck. Only the CLK pin capacitances are read. */
library (flop_case) {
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
  cell ("dff") {
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.00175;
      rise_capacitance : 0.00175;
      fall_capacitance : 0.0017;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0015;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
