/* undel__div2_1_no_period
   The CLK pin of the stand-in tt excerpt undel__div2_1_tt.lib without its
   min_period. */
library ("undel__div2_1_no_period") {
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
      min_pulse_width_high : 0.22560000;
      min_pulse_width_low : 0.29570000;
    }
  }
}
