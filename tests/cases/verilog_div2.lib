/* ------------------------------------------------------------------------------
   verilog_div2.lib
   Divider tables for the Verilog flop tests
   ------------------------------------------------------------------------------ */

/* At 0.1 ns and 0.005 pF, CLK to Q is 0.1874 ns rising and 0.2046 ns falling,
   and the clear arc, which comes first on pin Q, is 0.1623 ns. */

library ("verilog_div2") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.005, 0.12");
    }

    cell ("undel__div2_1") {
        ff ("IQ", "IQN") {
            next_state : "IQN";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0026;
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0034;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_3x3") {
                    values ("0.1310, 0.1502, 0.5100", \
                            "0.1420, 0.1623, 0.5230", \
                            "0.2950, 0.3120, 0.6800");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    values ("0.1700, 0.1790, 0.6100", \
                            "0.1780, 0.1874, 0.6210", \
                            "0.3400, 0.3520, 0.7900");
                }
                cell_fall ("delay_3x3") {
                    values ("0.1850, 0.1960, 0.5400", \
                            "0.1930, 0.2046, 0.5520", \
                            "0.3610, 0.3740, 0.7300");
                }
            }
        }
    }
}
