* UMBIC integrating resistor Rint

* 25 MOhm of rhigh in ten equal segments, so that the line's own capacitance to the
* substrate is spread along it as in silicon (a single instance lumps it at the driven ends)
.subckt rint u n avss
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
.ends rint
