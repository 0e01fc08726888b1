* Known answer for scripts/merge_fingers.tcl: written by hand, in the form of Magic's extraction.
* X1 to X3 are one pair of diffusions in either order and merge to m=3: on net a the fingers hold
* 1p + 3p + 2p of area and 4u + 8u + 6u of perimeter, on net b 2p + 1p + 6p and 6u + 4u + 14u,
* so the merged device has 2p and 6u on a and 3p and 8u on b. X4 differs in l and stays alone. X5 and
* X6 are shorted dummies on net a, 1p + 0 + 3p + 2p of area and 4u + 0 + 8u + 6u of perimeter,
* which merge to m=2 with 1.5p and 4.5u on each side.
.subckt known a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
C1 a vss 1.5f
X2 b g a vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=10u l=2u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=2p pd=6u as=6p ps=14u w=10u l=2u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=4u pre_layout=0
X5 a a a vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=2u pre_layout=0
X6 a a a vss sg13_hv_nmos ad=3p pd=8u as=2p ps=6u w=10u l=2u pre_layout=0
X7 a vss cap_cmim l=10u w=10u
.ends known
