* UMBIC auto-zero capacitor CAZ, 30 pF

* Four 70.7 um cmim units, 7.5 pF each, within MIM.g's 5,625 um2. The bottom plate (MINUS) goes on
* the summing node N, which the loop holds at virtual ground in every phase. X stores the op-amp's
* offset and floats through the conversion, so its substrate capacitance would divide the stored
* charge and pick up substrate noise.
.subckt caz x n avss
XC1 x n cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC2 x n cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC3 x n cap_cmim w=70.7e-6 l=70.7e-6 m=1
XC4 x n cap_cmim w=70.7e-6 l=70.7e-6 m=1

* estimated bottom-plate load until drawn, about 45 fF a unit
CBOTTOM n avss 180f
.ends caz
