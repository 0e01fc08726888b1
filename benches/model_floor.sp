UMBIC model parameter: the op-amp's output floor
* The op-amp as an inverting amplifier of gain 1 through 100 MOhm, so that its output carries about
* the integrator's current, with the preamp on its output. The input is swept up from VCM, which
* walks the output down to its floor, and the table of the output against the summing node goes to
* model_floor.txt for the bench script.

.param vcm={vdd/2}

vavdd avdd 0 {vdd}
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias
vcm cm 0 {vcm}

vcmdrive cmdrive 0 {vcm}
vdrive drive cmdrive 0
rin drive x 100meg
rfb x out 100meg
xoa cm x out vbo avdd 0 opamp
xpre out cm preout preoutb vbn avdd 0 preamp

* The op-amp's DC solution can settle with its output at the upper rail (seen at ss_cold with its
* bias through the filtered vbo branch), so the sweep starts from the working point.
.nodeset v(out)={vcm} v(x)={vcm}

.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
dc vdrive 0 2 2m
let out_rel = v(out) - v(cm)
let x_rel = v(x) - v(cm)
wrdata model_floor.txt out_rel x_rel
let lowest = vecmin(v(out))
echo "out_lowest_v = $&lowest"
.endc
.end
