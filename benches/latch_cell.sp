UMBIC comparator latch decision time with 1 mV at its own input

* the bias cell and the level shifter behind the latch, from their schematics
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/lvldn.spice

* supplies and bias, the 10 uA input through the bias cell as in the converter
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd ibias 10u
rref avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias

* Coos plates as in the comparator, driven through 20 kOhm from about the preamp's output level.
* Once S_oos has opened, the input steps to -20 mV, so that the first strobe sets q low, then to
* +1 mV and to -1 mV for the two strobes that are timed.
vdiff diff 0 pwl(0 0 1.8u 0 1.805u -20m 2.5u -20m 2.505u 1m 3.9u 1m 3.905u -1m)
vcm cm 0 {vdd - 0.4}
epos drivep cm diff 0 0.5
eneg driven cm diff 0 -0.5
rdrivep drivep platep 20k
rdriven driven platen 20k
xcoosp platep latp cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcoosn platen latn cap_cmim w=36.5e-6 l=36.5e-6 m=1
cwlp latp 0 2.5f
cwln latn 0 2.5f

* S_oos holds latp and latn at vb until 1.5 us; strobes at 2, 3 and 4.4 us with 5 ns edges
voos oos 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0)
voosb oos_b 0 pwl(0 0 1.5u 0 1.505u {vdd})
vclk clk 0 pwl(0 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0
+ 4.4u 0 4.405u {vdd} 4.9u {vdd} 4.905u 0)

xdut latp latn clk oos oos_b vb vbn q avdd 0 latch
xdown q qd dvdd 0 lvldn
cload qd 0 20f

.option method=gear reltol=1e-4

.control
save v(clk) v(qd) v(avdd) v(dvdd) v(latp) v(latn) i(vavdd)
tran 1n 5.2u 0 2n

let vhalf = v(avdd)[0]/2
let dhalf = v(dvdd)[0]/2

* every measure starts at -1 so that one that fails is caught
let q_set = -1
let q_rise = -1
let q_fall = -1
let tclk_rise = -1
let tq_rise = -1
let tclk_fall = -1
let tq_fall = -1
let vin_rise = -1
let vin_fall = 1
let vlat = v(latp) - v(latn)
let vplates = (v(latp) + v(latn))/2
let cm_before = -1
let cm_high = -1
let cm_low = -1
let diff_high = -10
let diff_low = 10
let supply = 1
meas tran q_set find v(qd) at=2.95u
meas tran q_rise find v(qd) at=3.45u
meas tran q_fall find v(qd) at=4.85u
meas tran vin_rise find vlat at=2.99u
meas tran vin_fall find vlat at=4.39u
* kick onto the Coos plates over the +1 mV strobe
meas tran cm_before find vplates at=2.99u
meas tran cm_high max vplates from=3u to=3.5u
meas tran cm_low min vplates from=3u to=3.5u
meas tran diff_high max vlat from=3u to=3.5u
meas tran diff_low min vlat from=3u to=3.5u
* AVDD current over one strobe period, bias cell included
meas tran supply avg i(vavdd) from=2.9u to=3.9u
meas tran tclk_rise when v(clk)=$&vhalf rise=1 td=2.9u
meas tran tq_rise when v(qd)=$&dhalf rise=1 td=2.9u
meas tran tclk_fall when v(clk)=$&vhalf rise=1 td=4.3u
meas tran tq_fall when v(qd)=$&dhalf fall=1 td=4.3u

if q_set < 0 or q_rise < 0 or q_fall < 0 or vin_rise < 0 or vin_fall > 0 or cm_before < 0 or cm_high < 0 or cm_low < 0 or diff_high < -5 or diff_low > 5 or supply > 0
  echo "latch_cell: a level measure failed"
  quit 1
end
if q_set > dhalf or q_rise < dhalf or q_fall > dhalf
  echo "latch_cell: a decision came out wrong"
  quit 1
end
if tclk_rise < 0 or tq_rise < 0 or tclk_fall < 0 or tq_fall < 0
  echo "latch_cell: a decision time was not measured"
  quit 1
end

let tdec_rise = (tq_rise - tclk_rise)*1e9
let tdec_fall = (tq_fall - tclk_fall)*1e9
let tdec = max(tdec_rise, tdec_fall)
let vin_rise_mv = vin_rise*1e3
let vin_fall_mv = vin_fall*1e3
let kick_cm = max(cm_high - cm_before, cm_before - cm_low)*1e3
let kick_diff = max(diff_high - vin_rise, vin_rise - diff_low)*1e3
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
echo "kick_cm_mv = $&kick_cm"
echo "kick_diff_mv = $&kick_diff"
echo "vin_rise_mv = $&vin_rise_mv"
echo "vin_fall_mv = $&vin_fall_mv"
echo "tdec_rise_ns = $&tdec_rise"
echo "tdec_fall_ns = $&tdec_fall"
echo "tdec_ns = $&tdec"
quit 0
.endc

.end
