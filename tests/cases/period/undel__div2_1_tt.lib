/* undel__div2_1_tt
   Stand-in excerpt of the divider's tt Liberty for the period bench tests.
   CLK: min_period and the least high and low pulses (rise_constraint and
   fall_constraint of its min_pulse_width group) of a first constraint
   search at tt (boundaries 773.5, 223.6 and 293.7 ps, each written 2 ps
   longer). RESET_B: written values of a later constraint search at tt,
   read from build/constraints/tt/undel__div2_1/result.json (recovery at
   RESET_B 0.1 ns, CLK 0.1 ns: boundary 20.12 ps, written 22.12 ps). That
   search gave one least RESET_B low pulse, which stands in the groups of
   both CLK levels. */
library ("undel__div2_1_tt") {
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
      min_period : 0.77550000;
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
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("undel_constraint_3x3") {
          index_1 ( \
            "0.01000000, 0.10000000, 1.50000000" \
          );
          index_2 ( \
            "0.01000000, 0.10000000, 1.50000000" \
          );
          values ( \
            "0.03188281, -0.00423340, -0.15337109", \
            "0.05873828, 0.02211719, -0.13022656", \
            "0.87211719, 0.84135547, 0.75082812" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("undel_constraint_3x3") {
          index_1 ( \
            "0.01000000, 0.10000000, 1.50000000" \
          );
          index_2 ( \
            "0.01000000, 0.10000000, 1.50000000" \
          );
          values ( \
            "0.07026172, 0.10307422, 0.24926562", \
            "0.04584766, 0.07866016, 0.22553516", \
            "-0.09077344, -0.05903516, 0.07573047" \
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
