* UMBIC the conversion after the first on the bench, read half a clock after the second EOC
* Included after conversion.spice, whose vectors it reuses. The deck sets stop_at_eoc=0 and a tstop
* past the second EOC.

.control
let teoc_next = 0
meas tran teoc_next when eoc_rel=0 rise=2
if teoc_next < teoc + 90u
  echo "error: no second end of conversion"
  quit 1
end

* result register, most significant bit first
let tread_next = teoc_next + 0.5u
let code_next = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let b = -1
  meas tran b find v(code$bit) at=tread_next
  if b < 0
    echo "error: code bit $bit of the second conversion not read"
    quit 1
  end
  let code_next = code_next * 2 + (b gt half)
end
meas tran fovr_next find v(ovr) at=tread_next
meas tran funr_next find v(unr) at=tread_next
meas tran vsig_next find vsig_wave at=tread_next
let ideal_next = counts * vsig_next / 1.024
let code_err_next = abs(code_next - ideal_next)
let flag_ovr_next = fovr_next gt half
let flag_unr_next = funr_next gt half

echo "code_next = $&code_next"
echo "ideal_next = $&ideal_next"
echo "ovr_next = $&flag_ovr_next"
echo "unr_next = $&flag_unr_next"
echo "code_err_next = $&code_err_next"
.endc
