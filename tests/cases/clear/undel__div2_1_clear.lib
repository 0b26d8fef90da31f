/* undel__div2_1_clear
   Stand-in excerpt of the divider's tt Liberty for the clear test. Pin Q
   with its CLK to Q fall and its clear arc, at transitions 0.03, 0.2 and
   0.4 ns and loads 2, 10 and 25 fF of lib/undel__tt_025C_1v80.lib, so that
   neither 0.1 ns nor 5 fF is an index point. */
library ("undel__div2_1_clear") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  nom_voltage : 1.80000000;
  nom_temperature : 25.00000000;
  lu_table_template ("undel_delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1.00000000, 2.00000000, 3.00000000" \
    );
    index_2 ( \
      "1.00000000, 2.00000000, 3.00000000" \
    );
  }
  cell ("undel__div2_1") {
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("undel_delay_3x3") {
          index_1 ( \
            "0.03000000, 0.20000000, 0.40000000" \
          );
          index_2 ( \
            "0.00200000, 0.01000000, 0.02500000" \
          );
          values ( \
            "0.21529300, 0.27746400, 0.35548200", \
            "0.26709800, 0.32910400, 0.40717800", \
            "0.30256700, 0.36436700, 0.44250600" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("undel_delay_3x3") {
          index_1 ( \
            "0.03000000, 0.20000000, 0.40000000" \
          );
          index_2 ( \
            "0.00200000, 0.01000000, 0.02500000" \
          );
          values ( \
            "0.66159500, 0.74650300, 0.85768100", \
            "0.73407300, 0.81902600, 0.93023400", \
            "0.80434800, 0.88933800, 1.00055000" \
          );
        }
        fall_transition ("undel_delay_3x3") {
          index_1 ( \
            "0.03000000, 0.20000000, 0.40000000" \
          );
          index_2 ( \
            "0.00200000, 0.01000000, 0.02500000" \
          );
          values ( \
            "0.09098480, 0.15316700, 0.24469200", \
            "0.09110010, 0.15320500, 0.24472500", \
            "0.09115920, 0.15317700, 0.24473400" \
          );
        }
      }
    }
  }
}
