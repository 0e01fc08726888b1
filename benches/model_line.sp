UMBIC model parameters of the integrator's passives
* Rint, its own lag and the Cff branch from a DE-sized step of U into a held summing node, and Cint
* from a current ramp. The mux's on-resistance comes from its own deck, benches/model_rmux.sp.

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice
.include $ROOT/spice/cint.spice
.include $ROOT/spice/caz.spice

.param vcm={vdd/2} vrefn={vdd/2-1.024}

* U steps from VCM to VREFN through 3 kOhm, roughly the mux's on-resistance
vstep us 0 pwl(0 {vcm} 2u {vcm} 2.005u {vrefn})
rmux us u 3k

* N held at VCM, one current probe for the line alone and one for the line with Cff
vcm vg 0 {vcm}
xbare u nbare 0 rint
vbare nbare vg 0
xline u nline 0 rint
xcff u nline 0 cff
vline nline vg 0

* Cint as in the integrator, its bottom plate grounded, charged by 100 nA from 50 us on
xcint ci 0 0 cint
icharge 0 ci pwl(0 0 50u 0 50.001u 100n)
rhold ci vg 1e15

.option method=gear reltol=1e-5 abstol=1e-16
.control
tran 5n 60u 0 20n

* a failed measure keeps its old value, so start from none
let ibefore = 0
let iafter = 0
meas tran ibefore find i(vbare) at=1.9u
meas tran iafter find i(vbare) at=41.9u
let istep = iafter - ibefore
if abs(istep) < 1e-9
  echo "error: no current step through Rint"
  quit 1
end
let ustep = -1.024

* Charge that the bare line delivers late, and the charge that the Cff branch adds, with its first
* moment about the step
let qideal = integ((time gt 2.0025u) * istep)
let late_bare = qideal - integ(i(vbare) - ibefore)
let branch = i(vline) - i(vbare)
let qbranch = integ(branch)
let tbranch = integ(branch * (time - 2.0025u))
meas tran late_q find late_bare at=41.9u
meas tran branch_q find qbranch at=41.9u
meas tran branch_moment find tbranch at=41.9u

* Cint's ramp over 6 us at 100 nA
meas tran cint_v1 find v(ci) at=52u
meas tran cint_v2 find v(ci) at=58u
let cint_dv = cint_v2 - cint_v1

echo "ustep_v = $&ustep"
echo "istep_a = $&istep"
echo "late_q_c = $&late_q"
echo "branch_q_c = $&branch_q"
echo "branch_moment_cs = $&branch_moment"
echo "cint_dv_v = $&cint_dv"
.endc
.end
