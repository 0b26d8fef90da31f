/* undel__div2_1_old_form
   The CLK pin of the stand-in tt excerpt undel__div2_1_tt.lib in an
   earlier Liberty form, which gave the least high and low pulses as the
   pin attributes min_pulse_width_high and min_pulse_width_low and had no
   min_pulse_width timing group. */
library ("undel__div2_1_old_form") {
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
      min_pulse_width_high : 0.22560000;
      min_pulse_width_low : 0.29570000;
    }
  }
}
