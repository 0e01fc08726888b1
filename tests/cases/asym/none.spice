* no capacitors
X1 o1 inp tail avss sg13_hv_nmos w=1u l=1u
