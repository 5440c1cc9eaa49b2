.subckt test_esd_nfet d g s b
.param l=1 w=1 nf=1
Mtest_esd_nfet d g s b test_esd_nfet_model l={l} w={w} nf={nf}
.model test_esd_nfet_model.0 nmos
*
* bin limits
+ lmin = 5.45e-07 lmax = 1.05e-06 wmin = 17.495e-06 wmax = 1.05e-04
+ level = 54
.ends test_esd_nfet

.subckt test_nfet d g s b
.param l=1 w=1 nf=1
Mtest_nfet d g s b test_nfet_model l={l} w={w} nf={nf}
.model test_nfet_model.0 nmos
+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 4.2e-07 wmax = 2.0e-05 ; upper limit set for these cases
+ level = 54
.ends test_nfet
