/* ------------------------------------------------------------------------------
   delay_liberty_garbled.lib
   Library cut off inside its first cell
   ------------------------------------------------------------------------------ */

library ("delay_liberty_garbled") {
    time_unit : "1ns";
    cell ("undel__inv_2") {
        pin ("Y") {
            timing () {
                related_pin : "A"
