/* ------------------------------------------------------------------------------
   delay_liberty_div2.lib
   Divider tables for the bench comparison tests
   ------------------------------------------------------------------------------ */

/* At 0.1 ns and 0.005 pF, CLK to Q is 0.2034 ns rising and 0.1962 ns falling.
   The clear arc comes first on pin Q and is 0.2471 ns there. */

library ("delay_liberty_div2") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1");
        index_2 ("0.005, 0.04");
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
        }
        pin ("RESET_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall ("delay_2x2") {
                    values ("0.2390, 0.3300", \
                            "0.2471, 0.3390");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_2x2") {
                    values ("0.1980, 0.2900", \
                            "0.2034, 0.2960");
                }
                cell_fall ("delay_2x2") {
                    values ("0.1900, 0.2700", \
                            "0.1962, 0.2770");
                }
            }
        }
    }
}
