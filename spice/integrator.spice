* UMBIC integrator: segmented Rint, Cint, CAZ, Cff, op-amp and auto-zero switches

.subckt integrator u vint vcm vbn azn azn_b azx azx_b avdd avss

* Rint, 25 MOhm in ten rhigh segments so that the line's own capacitance shows
XR1 u r1 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR2 r1 r2 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR3 r2 r3 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR4 r3 r4 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR5 r4 r5 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR6 r5 r6 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR7 r6 r7 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR8 r7 r8 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR9 r8 r9 avss rhigh w=0.5e-6 l=772e-6 b=0 m=1
XR10 r9 n avss rhigh w=0.5e-6 l=772e-6 b=0 m=1

* Cff cancels the line lag (Cp/6)
XCFF u n cap_cmim w=9.3e-6 l=9.3e-6 m=1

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

.ends integrator
