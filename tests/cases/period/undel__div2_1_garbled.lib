/* undel__div2_1_garbled
   The CLK pin of the stand-in tt excerpt undel__div2_1_tt.lib, cut off
   inside the pin group. */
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
      min_period : 0.775
