UMBIC Rint lag with and without Cff
* A DE step of U (VCM to VREFN) into a held summing node. The lag is the charge that the line
* delivers late, over the current after the step, so one microsecond is one count in either mode.

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice

.param vcm={vdd/2} vrefn={vdd/2-1.024}

* U through the mux's on-resistance
vstep us 0 pwl(0 {vcm} 2u {vcm} 2.005u {vrefn})
rmux us u 3k

* N held at VCM, one current probe per case
vcm vg 0 {vcm}
xbare u nbare 0 rint
vbare nbare vg 0
xline u ncff 0 rint
xcff u ncff 0 cff
vcff ncff vg 0
* the same charge without the series resistor
xplain u nplain 0 rint
xcplain u nplain cap_cmim w=8.9e-6 l=8.9e-6 m=1
vplain nplain vg 0

.option method=gear reltol=1e-5 abstol=1e-16
.control
tran 5n 42u 0 20n

meas tran ibefore find i(vbare) at=1.9u
meas tran iafter find i(vbare) at=41.9u
let istep = iafter - ibefore
let qideal = integ((time gt 2.0025u) * istep)
let lag_bare = (qideal - integ(i(vbare) - ibefore)) / istep * 1e6
let lag_cff = (qideal - integ(i(vcff) - ibefore)) / istep * 1e6
let lag_plain = (qideal - integ(i(vplain) - ibefore)) / istep * 1e6

* settled lag, 40 us after the step
meas tran settled_bare find lag_bare at=41.9u
meas tran settled_cff find lag_cff at=41.9u

* worst lag or lead from the first strobe on, half a count after the step
let late = (time gt 2.5u) * lag_cff
let late_plain = (time gt 2.5u) * lag_plain
meas tran cff_max max late
meas tran cff_min min late
meas tran plain_min min late_plain

if abs(istep) < 1e-9
  echo "error: no current step through Rint"
  quit 1
end
let peak = max(abs(cff_max), abs(cff_min))
echo "lag_nocff_cnt = $&settled_bare"
echo "lag_cnt = $&settled_cff"
echo "peak_cnt = $&peak"
echo "plain_lead_cnt = $&plain_min"
.endc
.end
