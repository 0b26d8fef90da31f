* ------------------------------------------------------------------------------
* sizes_bins.lib.spice
* Made-up model library with four nfet bins
* ------------------------------------------------------------------------------

.lib tt
.include sizes_bins_models.spice
.endl tt
