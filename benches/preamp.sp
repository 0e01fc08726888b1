UMBIC comparator preamp gain and stored-offset range
* DC transfer of the preamp with its real bias. The gain at zero sets how far the latch offset
* is divided. The gain with 16 mV held at its input (8 mV of op-amp and 8 mV of preamp offset
* adding) shows whether such offsets are stored without the output reaching its clamp.

* supply, bias and VCM
vavdd avdd 0 {vdd}
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias
vcm cm 0 {vdd/2}

* differential input about VCM
vdiff diff 0 0
epos inp cm diff 0 0.5
eneg inn cm diff 0 -0.5

xpre inp inn outp outn vbn avdd 0 preamp

.control
dc vdiff -60m 60m 0.5m
let vout = v(outp) - v(outn)
let slope = deriv(vout)
let gain = -1
let gain_pos = -1
let gain_neg = -1
meas dc gain find slope at=0
meas dc gain_pos find slope at=16m
meas dc gain_neg find slope at=-16m
meas dc swing find vout at=60m
if gain < 0 or gain_pos < 0 or gain_neg < 0
  echo "error: preamp slope not measured"
  quit 1
end
let gain_range = min(gain_pos, gain_neg)
echo "gain = $&gain"
echo "gain_range = $&gain_range"
echo "clamp_v = $&swing"
.endc
.end
