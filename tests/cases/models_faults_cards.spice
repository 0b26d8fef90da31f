* ------------------------------------------------------------------------------
* models_faults_cards.spice
* Made-up subcircuit that calls no MOSFET
* ------------------------------------------------------------------------------

.subckt nokit_open d g s b
.param l=1 w=1
.model nokit_open_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
.ends nokit_open
