/* undel__div2_1_garbled
   The CLK pin of the stand-in tt excerpt undel__div2_1_tt.lib, cut off
   inside its min_pulse_width group. */
library ("undel__div2_1_garbled") {
  time_unit : "1ns";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  nom_voltage : 1.80000000;
  cell ("undel__div2_1") {
    pin ("CLK") {
      direction : input;
      clock : true;
      min_period : 0.77550000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.225
