UMBIC op-amp DC open-loop gain with its output at mid-rail

* supply and bias, the 10 uA input mirrored as in the bias cell
vavdd avdd 0 {vdd}
ibias avdd vbn 10u
xmb vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vcm cm 0 {vdd/2}

xdut cm inn out vbn avdd 0 opamp

* The inductor closes the loop for the operating point only, so the output sits at mid-rail plus
* the offset. The capacitor brings the test signal onto the inverting input.
lfb out inn 1e15
cac drive inn 1
vac drive 0 dc 0 ac 1

.option method=gear reltol=1e-4

.control
op
let offset = v(out) - v(cm)
if abs(offset) > 50m
  echo "error: output is not at mid-rail"
  quit 1
end
let offset_mv = offset*1000
echo "out_offset_mv = $&offset_mv"

ac dec 10 0.01 10
let aol = -v(out)/v(inn)
let gain = -999
meas ac gain find vdb(aol) at=0.1
if gain = -999
  echo "error: open-loop gain not measured"
  quit 1
end
echo "gain_db = $&gain"
quit 0
.endc

.end
