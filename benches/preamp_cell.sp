UMBIC comparator preamp DC differential gain at zero input

* supply and bias, the 10 uA input mirrored as in the bias cell
vavdd avdd 0 {vdd}
ibias avdd vbn 10u
xmb vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vcm cm 0 {vdd/2}

* differential input about VCM
vdiff diff 0 0
epos inp cm diff 0 0.5
eneg inn cm diff 0 -0.5

xdut inp inn outp outn vbn avdd 0 preamp

.option method=gear reltol=1e-4

.control
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"
let supply = -i(vavdd)*1e6
echo "supply_ua = $&supply"

dc vdiff -10m 10m 0.5m
let vout = v(outp) - v(outn)
let slope = deriv(vout)
let gain = -1
meas dc gain find slope at=0
if gain < 0
  echo "error: preamp slope not measured"
  quit 1
end
echo "gain = $&gain"
quit 0
.endc

.end
