* UMBIC one conversion on the bench, its code read half a clock after EOC
* The deck sets vsig and long_mode, and tstop and counts with .csparam; the run ends about 0.7 us
* after EOC unless the deck sets stop_at_eoc=0 with .csparam.

.include $ROOT/benches/converter.spice

.option method=gear reltol=1e-4
.control
save vavdd#branch v(vin) v(eoc) v(ovr) v(unr) v(dvdd) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(drive) v(vcm_s) v(avdd) v(rst_n) v(xdut.vint)
+ v(xdut.strobe_l) v(xdut.xcmp.latp) v(xdut.xcmp.latn) v(eoc_delayed) v(xdut.xint.n) v(vcm)
+ v(xdut.s_in) v(xdut.s_ref) v(xdut.azn_h)

if stop_at_eoc > 0
  stop when v(eoc_delayed) > 0.75
end
tran 20n $&tstop

* a failed measure keeps its old value, so start from none
let teoc = 0
* half of DVDD's top level, since a power-up deck starts DVDD at 0
meas tran dvdd_top max v(dvdd)
let eoc_rel = v(eoc) - dvdd_top / 2
meas tran teoc when eoc_rel=0 rise=1
if teoc < 90u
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
let t_start = 0
meas tran t_start when v(rst_n)=0.5 rise=1
if t_start = 0
  echo "error: reset release not found"
  quit 1
end
meas tran iavg avg vavdd#branch from=t_start to=teoc
let iavdd_ua = -iavg * 1e6

* Where the comparator's input crossed, in counts against a rounding converter. The latch-side
* Coos difference is read just before each strobe edge, where the last kick has settled, and the
* crossing is interpolated between the strobe that tripped and the one before it. Strobe 1 is the
* one in the last INT clock, so strobe code + 2 belongs to DE clock code.
let stb_rel = v(xdut.strobe_l) - v(avdd) / 2
let coos_diff = v(xdut.xcmp.latp) - v(xdut.xcmp.latn)
let t_hit = 0
let t_prev = 0
let n_hit = code + 2
let n_prev = code + 1
meas tran t_hit when stb_rel=0 rise=n_hit from=t_start
meas tran t_prev when stb_rel=0 rise=n_prev from=t_start
if t_hit = 0 | t_prev = 0 | flag_ovr | flag_unr
  echo "note: no crossing figure for this conversion (over or under range, or a strobe edge missing)"
else
  meas tran d_hit find coos_diff at=t_hit-5n
  meas tran d_prev find coos_diff at=t_prev-5n
  let crossing = code - d_hit / (d_hit - d_prev)
  let xfer_cnt = crossing - (ideal - 0.5)
  echo "xfer_cnt = $&xfer_cnt"
end

* The summing node's mean in INT and in DE against its level at the end of AZ, and its ripple in
* DE from 10 us on, once the line has taken the step. The strobes must not move it, or the
* comparator sees VINT displaced at every strobe.
let n_rel = v(xdut.xint.n) - v(vcm)
let azn_rel = v(xdut.azn_h) - v(avdd) / 2
let in_rel = v(xdut.s_in) - v(dvdd) / 2
let ref_rel = v(xdut.s_ref) - v(dvdd) / 2
let t_azn = 0
let t_in = 0
let t_in_end = 0
let t_ref = 0
meas tran t_azn when azn_rel=0 fall=1 from=t_start
meas tran t_in when in_rel=0 rise=1 from=t_start
meas tran t_in_end when in_rel=0 fall=1 from=t_start
meas tran t_ref when ref_rel=0 rise=1 from=t_start
if t_azn = 0 | t_in = 0 | t_in_end = 0
  echo "note: no summing-node figures (a phase edge is missing)"
else
  let az_from = t_azn - 5u
  let az_to = t_azn - 10n
  let int_from = t_in + 5u
  meas tran n_az avg n_rel from=$&az_from to=$&az_to
  meas tran n_int avg n_rel from=$&int_from to=$&t_in_end
  let n_int_uv = (n_int - n_az) * 1e6
  echo "n_int_uv = $&n_int_uv"
  let de_from = t_ref + 10u
  if t_ref > 0 & t_hit > de_from + 3u
    meas tran n_de avg n_rel from=$&de_from to=$&t_hit
    meas tran n_de_max max n_rel from=$&de_from to=$&t_hit
    meas tran n_de_min min n_rel from=$&de_from to=$&t_hit
    let n_de_uv = (n_de - n_az) * 1e6
    let n_de_pp_uv = (n_de_max - n_de_min) * 1e6
    echo "n_de_uv = $&n_de_uv"
    echo "n_de_pp_uv = $&n_de_pp_uv"
  else
    echo "note: DE too short for the summing node's mean"
  end
end

* lowest VINT after auto-zero, against the op-amp's output floor near 0.25 V; AZ takes 32 clocks
* from reset, and VINT settles from its operating point inside it
let t_int = t_start + 34u
meas tran vint_low min v(xdut.vint) from=t_int to=teoc

echo "code = $&code"
echo "ideal = $&ideal"
echo "ovr = $&flag_ovr"
echo "unr = $&flag_unr"
echo "code_err = $&code_err"
echo "iavdd_ua = $&iavdd_ua"
echo "vint_low_v = $&vint_low"
.endc
