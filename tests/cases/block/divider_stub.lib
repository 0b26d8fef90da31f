/* ------------------------------------------------------------------------------
   divider_stub.lib
   Stand-in timing of undel__div2_1 for the paths tests
   ------------------------------------------------------------------------------
   Written by hand with round placeholder values, not characterised. Scalar
   tables: CLK to Q 0.30 ns rising and 0.25 ns falling, RESET_B to Q 0.20 ns,
   recovery 0.10 ns and removal 0.05 ns against the rising CLK. */
library ("divider_stub") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  default_max_transition : 1.5;
  cell ("undel__div2_1") {
    area : 36.7632;
    ff ("IQ", "IQN") {
      next_state : "IQN";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) { values ("0.10"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) { values ("0.05"); }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.30"); }
        rise_transition (scalar) { values ("0.10"); }
        cell_fall (scalar) { values ("0.25"); }
        fall_transition (scalar) { values ("0.08"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.20"); }
        fall_transition (scalar) { values ("0.08"); }
      }
    }
  }
}
