* ----------------------------------------------------------------------------
* garbled.spice : a bin whose lmin has no value
* ----------------------------------------------------------------------------

.option scale=1.0u

.subckt tiny_nfet d g s b
.param l = 1 w = 1
Mtiny_nfet d g s b tiny_model l = {l} w = {w}

.model tiny_model.1 nmos level = 54 version = 4.8
+ lmin = = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 1E-5
.ends tiny_nfet
