UMBIC noise estimate of the integrator front end

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice
.include $ROOT/spice/cint.spice
.include $ROOT/spice/caz.spice
.include $ROOT/benches/isfet.spice

* supply, bias and VCM
Vavdd avdd 0 {vdd}
Ibias avdd ibias 10u
Rbias avdd ibias 10meg
Xbias ibias vbn vbo vb avdd 0 bias
Vcm vcmsrc 0 {vdd/2}
Rcm vcmsrc vcm 1k

* ISFET read-out at VCM
Vin drive 0 dc {vdd/2} ac 1
Xisfet u drive isfet

* integrator in INT with the switches open
* (the parts of spice/integrator.spice, drawn out so that the operating point can be set)
Xrint u n 0 rint
Xcff u n 0 cff
Xcint n vint 0 cint
Xcaz x n 0 caz
XOA vcm x vint vbo avdd 0 opamp
XSW n x vint vcm low high low high avdd 0 azsw
Vlow low 0 0
Vhigh high 0 {vdd}

* estimated wire loads of N, X and VINT, as in the integrator
CWN n 0 15f
CWX x 0 5f
CWV vint 0 15f

* comparator preamp as the load, its coupling capacitors to ground
XPRE vint vcm preout preoutb vbn avdd 0 preamp
XCOOSa preout 0 cap_cmim w=37e-6 l=37e-6 m=1
XCOOSb preoutb 0 cap_cmim w=37e-6 l=37e-6 m=1

* The inductor closes the loop for the operating point only, so VINT sits at VCM plus the
* offset, as it does after auto-zero. It is open and noiseless from 10 Hz up.
Ldc vint x 1e15

* CAZ alone, for its value at this corner
Vcaz cazp 0 dc 0 ac 1
Xcazalone cazp 0 0 caz

Btemp kelvin 0 v = temper + 273.15

* KLU gives wrong .noise results, so the sparse solver is forced.
.option method=gear reltol=1e-4 sparse

.control
op
let offset = v(vint) - v(vcm)
if abs(offset) > 20m
  echo "error: integrator output is not at VCM"
  quit 1
end
set kelvin = $&v(kelvin)

ac lin 1 1k 1k
let cazval = mag(i(vcaz))/(2*pi*1k)
set caz = $&cazval

* The output is the voltage across Cint, that is the charge that the window integrates. The
* op-amp's wideband noise on VINT is seen only at the comparator decision and stays out.
* 50 points a decade, one device summary per point for the shares
noise v(n,vint) Vin dec 50 10 1e7 1
setplot previous
if length(inoise_spectrum) < 301
  echo "error: noise analysis did not run"
  quit 1
end

* Window weight sinc^2(pi f T) up to the first null, then its average 1/(2 (pi f T)^2).
let window = 1.024e-3
let x = pi*frequency*window
let below = frequency lt 1/window
let weight = below*(sin(x)/x)^2 + (1 - below)*0.5/x^2

* Output noise is referred to VIN with the integrator gain taken at 10 Hz and carried on as 1/f.
* The gain of the .noise itself collapses above 1 MHz (Rint's line, the Cff branch and the ISFET
* pole), and dividing by it there would count charge noise that no input can cause.
let points = length(frequency)
let gain10 = onoise_spectrum[0]/inoise_spectrum[0]
let gain100 = onoise_spectrum[50]/inoise_spectrum[50]
let slope = gain10/(10*gain100)
if slope < 0.95 | slope > 1.05
  echo "error: the integrator gain does not fall as 1/f from 10 Hz to 100 Hz"
  quit 1
end
let refer = (frequency/(frequency[0]*gain10))^2

* trapezoids on the log grid
let lower = frequency[0,points-2]
let upper = frequency[1,points-1]

let density = weight*onoise_spectrum^2*refer
let vn2_total = mean((density[0,points-2] + density[1,points-1])*(upper - lower)/2)*(points - 1)

let rint = onoise_n.xrint.xr1.nr1^2 + onoise_n.xrint.xr2.nr1^2 + onoise_n.xrint.xr3.nr1^2
let rint = rint + onoise_n.xrint.xr4.nr1^2 + onoise_n.xrint.xr5.nr1^2 + onoise_n.xrint.xr6.nr1^2
let rint = rint + onoise_n.xrint.xr7.nr1^2 + onoise_n.xrint.xr8.nr1^2 + onoise_n.xrint.xr9.nr1^2
let rint = rint + onoise_n.xrint.xr10.nr1^2
let density = weight*rint*refer
let vn2_rint = mean((density[0,points-2] + density[1,points-1])*(upper - lower)/2)*(points - 1)

* The op-amp may be an extracted netlist, whose devices carry no stable names, so its share is
* taken with the switches, Cff and the source as the rest.
let vn2_ktc = 1.380649e-23*$kelvin/$caz
let vn2_rest = vn2_total - vn2_rint
if vn2_total <= 0 | vn2_rint <= 0 | vn2_rest <= 0
  echo "error: a noise share is negative, check the switches in .noise"
  quit 1
end

let vn_est_uv = sqrt(vn2_total + vn2_ktc)*1e6
let rint_uv = sqrt(vn2_rint)*1e6
let rest_uv = sqrt(vn2_rest)*1e6
let ktc_uv = sqrt(vn2_ktc)*1e6
let caz_pf = $caz*1e12
echo "vn_est_uv = $&vn_est_uv"
echo "note: vn_est_uv is an estimate from .noise of the INT phase, window-weighted, with kT/C of CAZ added"
echo "rint_uv = $&rint_uv"
echo "rest_uv = $&rest_uv"
echo "ktc_uv = $&ktc_uv"
echo "caz_pf = $&caz_pf"
quit 0
.endc

.end
