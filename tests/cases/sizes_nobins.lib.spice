* ------------------------------------------------------------------------------
* sizes_nobins.lib.spice
* Made-up model library whose card has no bin limits
* ------------------------------------------------------------------------------

.lib tt
.include sizes_nobins_models.spice
.endl tt
