* UMBIC one conversion on the bench, its code read half a clock after EOC
* The deck sets vsig and long_mode, and tstop and counts with .csparam.

.include $ROOT/benches/converter.spice

.option method=gear reltol=1e-4
.control
save vavdd#branch v(eoc) v(ovr) v(unr) v(dvdd) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(drive) v(vcm_s)

tran 20n $&tstop

* a failed measure keeps its old value, so start from none
let teoc = 0
let eoc_rel = v(eoc) - v(dvdd) / 2
meas tran teoc when eoc_rel=0 rise=1
if teoc < 100u
  echo "error: no end of conversion"
  quit 1
end

* result register, read half a clock after EOC rises, most significant bit first
let tread = teoc + 0.5u
meas tran level find v(dvdd) at=tread
let half = level / 2
let code = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let b = -1
  meas tran b find v(code$bit) at=tread
  if b < 0
    echo "error: code bit $bit not read"
    quit 1
  end
  let code = code * 2 + (b gt half)
end
meas tran fovr find v(ovr) at=tread
meas tran funr find v(unr) at=tread
let vsig_wave = v(drive) - v(vcm_s)
meas tran vsig_v find vsig_wave at=1u
let ideal = counts * vsig_v / 1.024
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
