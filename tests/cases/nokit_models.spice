* ------------------------------------------------------------------------------
* nokit_models.spice
* Made-up nfet cards, binned on L only
* ------------------------------------------------------------------------------

.param oxide_ratio = {ratio}

.subckt nokit_nfet d g s b
.param l=1 w=1
Mnokit d g s b nokit_model l={l} w={w}
.model nokit_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 5E-7 wmin = 4E-7 wmax = 1E-5
+ toxe = 4E-9 epsrox = 3.9
+ cgso = {2E-10/oxide_ratio} cgdo = {1E-10/oxide_ratio}
.model nokit_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4E-7 wmax = 1E-5
+ toxe = 4E-9 epsrox = 3.9
+ cgso = {3E-10/oxide_ratio} cgdo = {1E-10/oxide_ratio}
.model nokit_model.3 nmos
+ level = 54 lmin = 1E-6 lmax = 1E-5 wmin = 4E-7 wmax = 1E-5
+ toxe = 4E-9 epsrox = 3.9
+ cgso = {3E-10/oxide_ratio}
.ends nokit_nfet
