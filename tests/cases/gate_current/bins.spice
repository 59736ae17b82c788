* ----------------------------------------------------------------------------
* bins.spice : two bins of a small nfet, split at l = 2 um
* ----------------------------------------------------------------------------

.option scale=1.0u
.param tiny_tox_mult = 1.0

.subckt tiny_nfet d g s b
.param l = 1 w = 1
Mtiny_nfet d g s b tiny_model l = {l} w = {w}

.model tiny_model.1 nmos
+ level = 54 version = 4.8 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 1E-5
+ igcmod = 1 igbmod = 0 aigc = 0.43 bigc = 0.054 cigc = 0.075
* a comment between continuation lines
+ toxe = {4.148E-9*tiny_tox_mult} vth0 = 0.3 ; inline comment
+ agidl = 1E-10 bgidl = 2.3E9 cgidl = 0.5 egidl = 0.8

.model tiny_model.2 nmos level = 54 version = 4.8 lmin = 2E-6 lmax = 3E-6
+ wmin = 1E-6 wmax = 1E-5 toxe = 4.148E-9 vth0 = 0.9
+ agidl = {1E-10*tiny_tox_mult} lagidl = 2E-17 bgidl = 2.3E9 cgidl = 0.5 egidl = 0.8
+ agisl = 2E-10 gidlmod = 1
.ends tiny_nfet
