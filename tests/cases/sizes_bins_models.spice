* ------------------------------------------------------------------------------
* sizes_bins_models.spice
* Made-up nfet cards, two bins in W by two in L
* ------------------------------------------------------------------------------

* Bin 4 is listed ahead of bin 3, so that the two W edges meet their cards
* in opposite orders.

.param wedge = 5.5E-7

.subckt nokit_nfet d g s b
.param l=1 w=1
Mnokit d g s b nokit_model l={l} w={w}
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7 wmax = {wedge}
+ toxe = 4E-9 epsrox = 3.9
.model nokit_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = {wedge} wmax = 1E-5
+ toxe = 4E-9 epsrox = 3.9
.model nokit_model.4 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 5.5E-7 wmax = 1E-5
+ toxe = 4E-9 epsrox = 3.9
.model nokit_model.3 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 5.5E-7
+ toxe = 4E-9 epsrox = 3.9
.ends nokit_nfet
