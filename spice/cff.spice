* UMBIC lag-cancelling feed-forward branch Cff from U to N

* Cff is Rint's lag charge (Cp/6, 0.12 pF). The 8 MOhm in series makes that charge arrive with
* about the line's own time constant, so a DE step cannot trip the comparator early at low codes.
* Four segments spread the resistor's own substrate capacitance as the layout will.
.subckt cff u n avss
XR1 u s1 avss rhigh w=0.5e-6 l=676e-6 b=0 m=1
XR2 s1 s2 avss rhigh w=0.5e-6 l=676e-6 b=0 m=1
XR3 s2 s3 avss rhigh w=0.5e-6 l=676e-6 b=0 m=1
XR4 s3 s4 avss rhigh w=0.5e-6 l=676e-6 b=0 m=1
XC1 s4 n cap_cmim w=8.9e-6 l=8.9e-6 m=1
.ends cff
