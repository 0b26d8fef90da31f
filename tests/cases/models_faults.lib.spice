* ------------------------------------------------------------------------------
* models_faults.lib.spice
* Made-up model library with faulty sections
* ------------------------------------------------------------------------------

.lib tt
.param loop_a = {loop_b} loop_b = {loop_a}
.param garbled = {2 *}
.param zero = 0
.model nokit_plain nmos level = 54 toxe = 4E-9 epsrox = 3.9
.include models_faults_cards.spice
.endl tt

.lib nested
.lib nokit.lib.spice tt
.endl nested

.lib absent
.include models_faults_absent.spice
.endl absent

.lib open
.param ratio = 1
