* ------------------------------------------------------------------------------
* sizes_nobins_models.spice
* Made-up nfet card without wmin and wmax
* ------------------------------------------------------------------------------

.subckt nokit_nfet d g s b
.param l=1 w=1
Mnokit d g s b nokit_model l={l} w={w}
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6
+ toxe = 4E-9 epsrox = 3.9
.ends nokit_nfet
