* hand-worked pair: inp carries 10 + 2 + 3 fF, inn 4 + 2 + 1.5 fF
.subckt pair inp inn o1 d2 tail avss
Cw0 inp avss 10f
Cw1 inp inn 2e-15
Cw2 inp o1 3fF
Cw3 inn d2 1.5e-15
Cw4 inn avss 4f
Cw5 o1 avss 20f
Cw6 d2 avss 0.02p
X1 o1 inp tail avss sg13_hv_nmos w=1u l=1u
X2 d2 inn tail avss sg13_hv_nmos w=1u l=1u
.ends
