* made-up binned nfet for the hand check's bin reader
* ----------------------------------------------------------------------------
* tests/cases/fet_bins.spice
* Two bins of one device, one bin with an expression
* ----------------------------------------------------------------------------

.subckt test_nfet d g s b mult=1
.param l = 1 w = 1
Mtest d g s b test_nfet_model l = {l} w = {w}
.model test_nfet_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ epsrox = 3.9 toxe = 4E-9 ndep = 1E17
+ k1 = 0.4 vth0 = 0.45
.model test_nfet_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 5E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ epsrox = 3.9 toxe = 5E-9 ndep = 2E17
+ k1 = {0.5*scale} vth0 = 0.5
.ends test_nfet

.subckt other_nfet d g s b mult=1
Mtest d g s b other_model l = 1 w = 1
.model other_model.1 nmos
+ lmin = 1E-7 lmax = 1E-5 wmin = 1E-7 wmax = 1E-5
+ epsrox = 3.9 toxe = 9E-9 ndep = 1E17 k1 = 0.9 vth0 = 0.9
.ends other_nfet
