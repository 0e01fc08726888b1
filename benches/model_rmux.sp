UMBIC model parameters of the input mux: its on-resistance at each of its three inputs
* One switch closed in each copy, 100 nA through it into U, at the operating point. The mux's
* interlocked drivers sit still here, so no transient is needed; in the line deck's transient they
* once stopped the run on "timestep too small" at ss_cold and ff_cold.

.param vcm={vdd/2} vrefn={vdd/2-1.024}

vavdd avdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vcm vg 0 {vcm}
vinput input 0 {vcm+0.5}
vref ref 0 {vrefn}
xmuxin input ref vg uin high low low high low high avdd 0 inmux
xmuxref input ref vg uref low high high low low high avdd 0 inmux
xmuxcm input ref vg ucm low high low high high low avdd 0 inmux
iin uin 0 100n
iref uref 0 100n
icm ucm 0 100n

.option reltol=1e-6 abstol=1e-16 vntol=1e-9
.control
op
let drop_in = v(input) - v(uin)
let drop_ref = v(ref) - v(uref)
let drop_cm = v(vg) - v(ucm)
echo "mux_drop_in_v = $&drop_in"
echo "mux_drop_ref_v = $&drop_ref"
echo "mux_drop_cm_v = $&drop_cm"
.endc
.end
