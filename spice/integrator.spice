* UMBIC integrator with auto-zero

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice

.subckt integrator u vint vcm vbn azn azn_b azx azx_b avdd avss

XRINT u n avss rint
XCFF u n avss cff

* Cint, 60 pF in four plates
XCI1 n vint cap_cmim w=100e-6 l=100e-6 m=1
XCI2 n vint cap_cmim w=100e-6 l=100e-6 m=1
XCI3 n vint cap_cmim w=100e-6 l=100e-6 m=1
XCI4 n vint cap_cmim w=100e-6 l=100e-6 m=1

* CAZ, 30 pF, stores the op-amp offset
XCAZ1 n x cap_cmim w=100e-6 l=100e-6 m=1
XCAZ2 n x cap_cmim w=100e-6 l=100e-6 m=1

XOA vcm x vint vbn avdd avss opamp
XSW n x vint vcm azn azn_b azx azx_b avdd avss azsw

* estimated wire loads, about 0.05 fF/um for a narrow Metal2 line over the substrate
* N: Rint's end to Cint, CAZ, Cff and S_azn, 300 um
CWN n avss 15f
* X: CAZ to the op-amp input and S_azx, 100 um of Metal2
CWX x avss 5f

.ends integrator
