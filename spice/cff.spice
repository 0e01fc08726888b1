* UMBIC lag-cancelling feed-forward branch Cff from U to N

* Cff carries Rint's lag charge (Cp/6). Its capacitor is a strip of rhigh of Rint's own width over
* an N-well, so it is the same poly-over-field capacitance as the line's own and tracks it over every
* corner, where a cmim plate moves 10 % with the cap corner. The strip sits on N and the well on the
* branch node, so the well's junction and its leakage (tens of pA at 85 C) hang on the branch, which
* U feeds, and never reach the summing node.
* The 5.5 MOhm in series, in four segments, makes the charge arrive at about the line's own rate, so
* a DE step cannot trip the comparator early at low codes.
.subckt cff u n avss
XR1 u s1 avss rhigh w=0.5e-6 l=470e-6 b=0 m=1
XR2 s1 s2 avss rhigh w=0.5e-6 l=470e-6 b=0 m=1
XR3 s2 s3 avss rhigh w=0.5e-6 l=470e-6 b=0 m=1
XR4 s3 s4 avss rhigh w=0.5e-6 l=470e-6 b=0 m=1
XC1 n n s4 rhigh w=0.5e-6 l=1276e-6 b=0 m=1

* The kit has no plain N-well diode. Its deep N-well diode stands in for the 45 um square well,
* which is the junction of the same kind, lightly doped n against the substrate.
XW s4 avss ddnwpsub w=45e-6 l=45e-6
.ends cff
