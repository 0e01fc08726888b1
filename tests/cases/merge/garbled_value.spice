* A junction area that is no number, which scripts/merge_fingers.tcl must refuse.
.subckt known a b g vss
X1 a g b vss sg13_hv_nmos ad=1q pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
.ends known
