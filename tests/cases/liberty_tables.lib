/* ------------------------------------------------------------------------------
   liberty_tables.lib
   Small tables for the Liberty reader tests
   ------------------------------------------------------------------------------ */

library ("liberty_tables") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.2");
        index_2 ("0.001, 0.01, 0.04");
    }
    lu_table_template ("delay_no_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.2");
    }
    lu_table_template ("delay_load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("0.001, 0.01, 0.04");
        index_2 ("0.05, 0.1, 0.2");
    }
    power_lut_template ("power_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.2");
        index_2 ("0.001, 0.01, 0.04");
    }

    /* Rise tables take their index from the template, fall tables carry their own */
    cell ("grid") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("0.030, 0.050, 0.110", \
                            "0.040, 0.064, 0.130", \
                            "0.060, 0.090, 0.170");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.020, 0.035, 0.080", \
                            "0.028, 0.045, 0.100", \
                            "0.045, 0.070, 0.140");
                }
                rise_transition ("delay_no_load") {
                    values ("0.010, 0.020, 0.050", \
                            "0.012, 0.022, 0.052", \
                            "0.015, 0.025, 0.055");
                }
                fall_transition ("delay_load_first") {
                    values ("0.010, 0.020, 0.050", \
                            "0.012, 0.022, 0.052", \
                            "0.015, 0.025, 0.055");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x3") {
                    values ("0.001, 0.002, 0.003", \
                            "0.004, 0.005, 0.006", \
                            "0.007, 0.008, 0.009");
                }
            }
        }
    }

    /* Tables that must be refused */
    cell ("broken") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.030, 0.050, 0.110", \
                            "0.040, 0.064, 0.130");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.020, 0.035, 0.080", \
                            "0.028, 0.045, fast", \
                            "0.045, 0.070, 0.140");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.001, 0.01, 0.04");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.05, 0.2, 0.1");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.010, 0.020, 0.050", \
                            "0.012, 0.022, 0.052", \
                            "0.015, 0.025, 0.055");
                }
            }
        }
    }

    /* Clear arc ahead of the clock arc, and the other way round */
    cell ("clear_first") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_3x3") {
                    values ("0.25, 0.26, 0.27", "0.25, 0.26, 0.27", "0.25, 0.26, 0.27");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values ("0.21, 0.22, 0.23", "0.21, 0.22, 0.23", "0.21, 0.22, 0.23");
                }
                cell_fall ("delay_3x3") {
                    values ("0.20, 0.21, 0.22", "0.20, 0.21, 0.22", "0.20, 0.21, 0.22");
                }
            }
        }
    }
    cell ("clock_first") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values ("0.21, 0.22, 0.23", "0.21, 0.22, 0.23", "0.21, 0.22, 0.23");
                }
                cell_fall ("delay_3x3") {
                    values ("0.20, 0.21, 0.22", "0.20, 0.21, 0.22", "0.20, 0.21, 0.22");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_3x3") {
                    values ("0.25, 0.26, 0.27", "0.25, 0.26, 0.27", "0.25, 0.26, 0.27");
                }
            }
        }
    }

    /* Arc with and without an explicit timing_type, in both orders */
    cell ("mux_first") {
        pin ("A") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
            }
        }
    }
    cell ("data_first") {
        pin ("A") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
                }
            }
        }
    }

    /* The same arc twice */
    cell ("twice") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
    cell ("repeated") {
        area : 1;
    }
    cell ("repeated") {
        area : 2;
    }
}
