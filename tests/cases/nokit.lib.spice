* ------------------------------------------------------------------------------
* nokit.lib.spice
* Made-up model library, sections tt and ss
* ------------------------------------------------------------------------------

.lib tt
.param ratio=1
.include nokit_models.spice
.endl tt

.lib ss
.param ratio=2
.include nokit_models.spice
.endl ss
