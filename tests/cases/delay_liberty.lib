/* ------------------------------------------------------------------------------
   delay_liberty.lib
   Small delay tables for the bench comparison tests
   ------------------------------------------------------------------------------ */

/* At 0.1 ns and 0.01 pF the inverter is slower rising (0.0767 against
   0.0530 ns) and the buffer slower falling (0.1831 against 0.1802 ns). */

library ("delay_liberty") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1");
        index_2 ("0.005, 0.01, 0.04");
    }

    cell ("undel__inv_2") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x3") {
                    values ("0.0500, 0.0600, 0.1500", \
                            "0.0650, 0.0767, 0.1700");
                }
                cell_fall ("delay_2x3") {
                    values ("0.0350, 0.0420, 0.1000", \
                            "0.0450, 0.0530, 0.1200");
                }
            }
        }
    }

    cell ("undel__clkbuf_4") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x3") {
                    values ("0.1500, 0.1600, 0.2000", \
                            "0.1700, 0.1802, 0.2200");
                }
                cell_fall ("delay_2x3") {
                    values ("0.1500, 0.1650, 0.2050", \
                            "0.1750, 0.1831, 0.2250");
                }
            }
        }
    }
}
