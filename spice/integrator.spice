* UMBIC integrator with auto-zero

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice
.include $ROOT/spice/cint.spice
.include $ROOT/spice/caz.spice

.subckt integrator u vint vcm vbn azn azn_b azx azx_b avdd avss

XRINT u n avss rint
XCFF u n avss cff

XCINT n vint avss cint
XCAZ x n avss caz

XOA vcm x vint vbn avdd avss opamp
XSW n x vint vcm azn azn_b azx azx_b avdd avss azsw

* estimated wire loads, about 0.05 fF/um for a narrow Metal2 line over the substrate
* N: Rint's end to Cint, CAZ, Cff and S_azn, 300 um
CWN n avss 15f
* X: CAZ to the op-amp input and S_azx, 100 um of Metal2
CWX x avss 5f

.ends integrator
