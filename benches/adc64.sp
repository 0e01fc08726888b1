UMBIC whole converter, one 64-count conversion
* Transistor-level converter with the controller in d_cosim, fed from the ISFET model.

.include $ROOT/spice/umbic.spice
.include $ROOT/benches/isfet.spice

.param vsig=0.25

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* references, each through 1 kOhm
vcmsource vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vrefsource vrefn_s 0 {vdd/2-1.024}
rrefn vrefn_s vrefn 1k

* bias input, 10 uA from AVDD with 10 MOhm across
ibias avdd ibias 10u
rbias avdd ibias 10meg

* ISFET model, vsig above VCM
vsig drive vcm_s dc {vsig}
xisfet vin drive isfet

* 1 MHz clock, reset released between edges, 64-count mode
vclk clk_s 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2.25u 0 2.255u {dvdd})
rrst rst_s rst_n 1k
vlen len_s 0 0
rlen len_s len 1k

xdut vin vcm vrefn ibias clk rst_n len code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 eoc ovr unr avdd 0 dvdd umbic

* output pins loaded as by a pad-less on-chip receiver
cl9 code9 0 20f
cl8 code8 0 20f
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
cleoc eoc 0 20f
clovr ovr 0 20f
clunr unr 0 20f

.option method=gear reltol=1e-4
.control
save vavdd#branch v(eoc) v(ovr) v(unr) v(dvdd) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.vint) v(drive) v(vcm_s)
* The controller's outputs read 0 at the operating point, before d_cosim has run, so the
* auto-zero switches would be open and CAZ, Cint and Coos would float. The run starts
* from rest instead (uic); reset is held for 2.25 us and AZ lasts 64 us after it.
tran 20n 205u uic

* a failed measure keeps its old value, so start from none
let teoc = 0
let eoc_rel = v(eoc) - v(dvdd) / 2
meas tran teoc when eoc_rel=0 rise=1
if teoc < 100u
  echo "error: no end of conversion"
  quit 1
end

* result register, read half a clock after EOC rises
let tread = teoc + 0.5u
meas tran level find v(dvdd) at=tread
meas tran b9 find v(code9) at=tread
meas tran b8 find v(code8) at=tread
meas tran b7 find v(code7) at=tread
meas tran b6 find v(code6) at=tread
meas tran b5 find v(code5) at=tread
meas tran b4 find v(code4) at=tread
meas tran b3 find v(code3) at=tread
meas tran b2 find v(code2) at=tread
meas tran b1 find v(code1) at=tread
meas tran b0 find v(code0) at=tread
meas tran fovr find v(ovr) at=tread
meas tran funr find v(unr) at=tread
let half = level / 2
let code = (b9 gt half)*512 + (b8 gt half)*256 + (b7 gt half)*128 + (b6 gt half)*64
let code = code + (b5 gt half)*32 + (b4 gt half)*16 + (b3 gt half)*8 + (b2 gt half)*4
let code = code + (b1 gt half)*2 + (b0 gt half)
let vsig_wave = v(drive) - v(vcm_s)
meas tran vsig_v find vsig_wave at=1u
let ideal = 64 * vsig_v / 1.024
let code_err = abs(code - ideal)
let flag_ovr = fovr gt half
let flag_unr = funr gt half

* AVDD current over the whole conversion, bias input included
meas tran iavg avg vavdd#branch from=2.25u to=teoc
let iavdd_ua = -iavg * 1e6

echo "code = $&code"
echo "ideal = $&ideal"
echo "ovr = $&flag_ovr"
echo "unr = $&flag_unr"
echo "code_err = $&code_err"
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
