* UMBIC integrating capacitor Cint, 60 pF

* Eight 70.7 um cmim units, 7.5 pF each. MIM.g allows 5,625 um2 for one MIM, so a 100 um plate
* cannot be drawn. The bottom plate (MINUS) goes on the op-amp's output, which drives its substrate
* capacitance, and the top plate on the summing node, which must see as little as possible.
.subckt cint n vint avss
XC1 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC2 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC3 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC4 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC5 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC6 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC7 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC8 n vint cap_cmim w=70.7e-6 l=70.7e-6 m=1

* estimated bottom-plate load until drawn: Metal5 over the substrate, 7.1 aF/um2 and its fringe,
* about 45 fF a unit
CBOTTOM vint avss 360f
.ends cint
