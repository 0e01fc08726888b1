* A device continued on a second line, which scripts/merge_fingers.tcl does not read and must refuse.
.subckt known a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u
+ pre_layout=0
.ends known
