/* ------------------------------------------------------------------------------
   delay_liberty_no_arc.lib
   Inverter without its timing arc
   ------------------------------------------------------------------------------ */

library ("delay_liberty_no_arc") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    cell ("undel__inv_2") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
}
