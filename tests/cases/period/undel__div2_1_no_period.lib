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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.22560000" \
          );
        }
        fall_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.29570000" \
          );
        }
      }
    }
  }
}
