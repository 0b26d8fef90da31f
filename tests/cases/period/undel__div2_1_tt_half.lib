/* undel__div2_1_tt_half
   The stand-in tt excerpt of undel__div2_1_tt.lib with its CLK min_period
   and pulse widths halved. */
library ("undel__div2_1_tt_half") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  nom_voltage : 1.80000000;
  nom_temperature : 25.00000000;
  lu_table_template ("undel_constraint_3x3") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "1.00000000, 2.00000000, 3.00000000" \
    );
    index_2 ( \
      "1.00000000, 2.00000000, 3.00000000" \
    );
  }
  lu_table_template ("undel_pulse_1") {
    variable_1 : related_pin_transition;
    index_1 ( \
      "1.00000000" \
    );
  }
  cell ("undel__div2_1") {
    ff ("IQ", "IQN") {
      next_state : "IQN";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      min_period : 0.38775000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.11280000" \
          );
        }
        fall_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.14785000" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        when : "!CLK";
        fall_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.62426563" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        when : "CLK";
        fall_constraint ("undel_pulse_1") {
          index_1 ( \
            "0.10000000" \
          );
          values ( \
            "0.62426563" \
          );
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
