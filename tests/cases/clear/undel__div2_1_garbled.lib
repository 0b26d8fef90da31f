/* undel__div2_1_garbled
   undel__div2_1_clear.lib cut off inside the values of its clear arc. */
library ("undel__div2_1_garbled") {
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
