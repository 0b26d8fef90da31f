/* ------------------------------------------------------------------------------
   verilog_no_arc.lib
   Inverter whose only arc on Y is not combinational
   ------------------------------------------------------------------------------ */

library ("verilog_no_arc") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.2");
        index_2 ("0.001, 0.01, 0.04");
    }

    cell ("undel__inv_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values ("0.030, 0.050, 0.110", \
                            "0.040, 0.064, 0.130", \
                            "0.060, 0.090, 0.170");
                }
                cell_fall ("delay_3x3") {
                    values ("0.020, 0.035, 0.080", \
                            "0.028, 0.045, 0.100", \
                            "0.045, 0.070, 0.140");
                }
            }
        }
    }
}
