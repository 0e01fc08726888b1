UMBIC input mux alone: on-resistance, break-before-make, close delay and the float step on U

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice
* the level shifters' schematic, which drives the mux as in the converter
.include $ROOT/build/xschem/lvlup.spice

* supplies and references, VCM and VREFN through 1 kOhm as on the converter's bench
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
voff off 0 0
vcmsource vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vrefsource vrefn_s 0 {vdd/2-1.024}
rrefn vrefn_s vrefn 1k
vinsource vin_s 0 {vdd/2+0.5}
rin vin_s vin 1k

* Controller phases at DVDD with 1 ns edges, each hand-over at one edge:
* S_CM to S_IN at 200 ns, S_IN to S_REF at 700 ns, S_REF to S_CM at 1200 ns.
* At 1600 ns S_IN is asked for while S_CM is still closed, and must stay open.
* At 2300 ns S_IN and S_REF are asked for together, and only one may close.
vphin ph_in 0 pwl(0 0 200n 0 201n {dvdd} 700n {dvdd} 701n 0 1600n 0 1601n {dvdd} 1800n {dvdd}
+ 1801n 0 2300n 0 2301n {dvdd})
vphref ph_ref 0 pwl(0 0 700n 0 701n {dvdd} 1200n {dvdd} 1201n 0 2300n 0 2301n {dvdd})
vphcm ph_cm 0 pwl(0 {dvdd} 200n {dvdd} 201n 0 1200n 0 1201n {dvdd} 2000n {dvdd} 2001n 0)

* level shifters as in the converter, each with its 15 fF phase lines
xupin ph_in s_in s_in_b off dvdd avdd 0 lvlup
xupref ph_ref s_ref s_ref_b off dvdd avdd 0 lvlup
xupcm ph_cm s_cm s_cm_b off dvdd avdd 0 lvlup
cwsin s_in 0 15f
cwsinb s_in_b 0 15f
cwsref s_ref 0 15f
cwsrefb s_ref_b 0 15f
cwscm s_cm 0 15f
cwscmb s_cm_b 0 15f

* the mux on its converter load: Rint and Cff into the summing node, held here at VCM
xmux vin vrefn vcm u s_in s_in_b s_ref s_ref_b s_cm s_cm_b avdd 0 inmux
xrint u n 0 rint
xcff u n 0 cff
cwu u 0 10f
vn n 0 {vdd/2}

* Two more muxes on the same phases, their outputs held 0.1 V above and below the middle of
* each hand-over's two inputs. The edges couple the same currents into both copies' inputs,
* so the difference of the two input currents is the channel's alone, and each gate's
* conductance is read from it.
xprobe pin pref pcm up s_in s_in_b s_ref s_ref_b s_cm s_cm_b avdd 0 inmux
xprobe2 pin2 pref2 pcm2 up2 s_in s_in_b s_ref s_ref_b s_cm s_cm_b avdd 0 inmux
vpin pin 0 {vdd/2+0.5}
vpref pref 0 {vdd/2-1.024}
vpcm pcm 0 {vdd/2}
vpin2 pin2 0 {vdd/2+0.5}
vpref2 pref2 0 {vdd/2-1.024}
vpcm2 pcm2 0 {vdd/2}
vup up 0 pwl(0 {vdd/2+0.35} 500n {vdd/2+0.35} 510n {vdd/2-0.162} 1000n {vdd/2-0.162}
+ 1010n {vdd/2-0.412} 1400n {vdd/2-0.412} 1410n {vdd/2+0.35} 2200n {vdd/2+0.35} 2210n {vdd/2-0.162})
vup2 up2 0 pwl(0 {vdd/2+0.15} 500n {vdd/2+0.15} 510n {vdd/2-0.362} 1000n {vdd/2-0.362}
+ 1010n {vdd/2-0.612} 1400n {vdd/2-0.612} 1410n {vdd/2+0.15} 2200n {vdd/2+0.15} 2210n {vdd/2-0.362})

* A third mux for the on-resistance sweep: its phases at AVDD, its output swept and its
* inputs 1 mV above, each through its own ammeter.
xron rvin rvrefn rvcm ra rs_in rs_in_b rs_ref rs_ref_b rs_cm rs_cm_b avdd 0 inmux
vra ra 0 1.5
era rb 0 ra 0 1
vrd rbb rb 1m
vrin rbb rvin 0
vrref rbb rvrefn 0
vrcm rbb rvcm 0
vrsin rs_in 0 0
vrsinb rs_in_b 0 {vdd}
vrsref rs_ref 0 0
vrsrefb rs_ref_b 0 {vdd}
vrscm rs_cm 0 {vdd}
vrscmb rs_cm_b 0 0

.csparam vdd_run={vdd} dvdd_run={dvdd}
.option method=gear reltol=1e-4

.control
save u ph_in ph_ref ph_cm i(vpin) i(vpref) i(vpcm) i(vpin2) i(vpref2) i(vpcm2)
save i(vrin) i(vrref) i(vrcm)
let failed = 0

* On-resistance of each gate, 1 mV across, 0.5 to 2.9 V. A new dc plot hides the last one's
* vectors, so each maximum is kept in a variable.
dc vra 0.5 2.9 0.02
let ron = 1m/abs(i(vrcm))/1000
let ron_max = -1
meas dc ron_max max ron
if ron_max <= 0
  echo "error: no on-resistance measured"
  quit 1
end
set ron_cm = "$&ron_max"
alter @vrscm[dc] = 0
alter @vrscmb[dc] = $&vdd_run
alter @vrsin[dc] = $&vdd_run
alter @vrsinb[dc] = 0
dc vra 0.5 2.9 0.02
let ron = 1m/abs(i(vrin))/1000
let ron_max = -1
meas dc ron_max max ron
if ron_max <= 0
  echo "error: no on-resistance measured"
  quit 1
end
set ron_in = "$&ron_max"
alter @vrsin[dc] = 0
alter @vrsinb[dc] = $&vdd_run
alter @vrsref[dc] = $&vdd_run
alter @vrsrefb[dc] = 0
dc vra 0.5 2.9 0.02
let ron = 1m/abs(i(vrref))/1000
let ron_max = -1
meas dc ron_max max ron
if ron_max <= 0
  echo "error: no on-resistance measured"
  quit 1
end
set ron_ref = "$&ron_max"
let worst = $ron_cm
if $ron_in > worst
  let worst = $ron_in
end
if $ron_ref > worst
  let worst = $ron_ref
end
set ron_worst = "$&worst"
alter @vrsref[dc] = 0
alter @vrsrefb[dc] = $&vdd_run
alter @vrscm[dc] = $&vdd_run
alter @vrscmb[dc] = 0

tran 0.1n 2600n
let half = dvdd_run/2

* conductance of each probe gate, read against 1 uS (1 MOhm)
let g_in = abs(i(vpin) - i(vpin2))/0.2
let g_ref = abs(i(vpref) - i(vpref2))/0.2
let g_cm = abs(i(vpcm) - i(vpcm2))/0.2
let gon = 1u

* Each measure starts from -1, because a failed meas keeps its old value.
let t_a = -1
let open_a = -1
let close_a = -1
let t_b = -1
let open_b = -1
let close_b = -1
let t_c = -1
let open_c = -1
let close_c = -1

* S_CM to S_IN
meas tran t_a when v(ph_cm)=half fall=1
meas tran close_a when g_in=gon rise=1 from=t_a
meas tran open_a when g_cm=gon fall=last from=t_a to=close_a
* S_IN to S_REF
meas tran t_b when v(ph_in)=half fall=1
meas tran close_b when g_ref=gon rise=1 from=t_b
meas tran open_b when g_in=gon fall=last from=t_b to=close_b
* S_REF to S_CM
meas tran t_c when v(ph_ref)=half fall=1
meas tran close_c when g_cm=gon rise=1 from=t_c
meas tran open_c when g_ref=gon fall=last from=t_c to=close_c
if t_a < 0 or open_a < t_a or close_a < t_a or t_b < 0 or open_b < t_b or close_b < t_b
  let failed = 1
end
if t_c < 0 or open_c < t_c or close_c < t_c
  let failed = 1
end
if failed
  echo "error: a hand-over was not measured"
  quit 1
end

let bbm_in = (close_a - open_a)*1e9
let bbm_ref = (close_b - open_b)*1e9
let bbm_cm = (close_c - open_c)*1e9
let bbm = bbm_in
if bbm_ref < bbm
  let bbm = bbm_ref
end
if bbm_cm < bbm
  let bbm = bbm_cm
end
echo "bbm_cm_in_ns = $&bbm_in"
echo "bbm_in_ref_ns = $&bbm_ref"
echo "bbm_ref_cm_ns = $&bbm_cm"
echo "bbm_ns = $&bbm"

* from the level shifter's input edge to the old gate opening and the new one closing
let open_in = (open_a - t_a)*1e9
let close_in = (close_a - t_a)*1e9
let close_ref = (close_b - t_b)*1e9
let close_cm = (close_c - t_c)*1e9
echo "open_delay_ns = $&open_in"
echo "close_delay_in_ns = $&close_in"
echo "close_delay_ref_ns = $&close_ref"
echo "close_delay_cm_ns = $&close_cm"

* Step of the floating U from just before each edge to the new gate reaching 10 nS, where it
* has not yet moved U. In the second hand-over Rint also discharges U towards N, at about
* 0.5 V / 25 MOhm.
let start_a = -1
let start_b = -1
meas tran start_a when g_in=10n rise=last from=open_a to=close_a
meas tran start_b when g_ref=10n rise=last from=open_b to=close_b
if start_a < open_a or start_a > close_a or start_b < open_b or start_b > close_b
  echo "error: the float was not measured"
  quit 1
end
let u_a0 = -1
let u_a1 = -1
let u_b0 = -1
let u_b1 = -1
meas tran u_a0 find v(u) at=195n
meas tran u_a1 find v(u) at=start_a
meas tran u_b0 find v(u) at=695n
meas tran u_b1 find v(u) at=start_b
if u_a0 < 0 or u_a1 < 0 or u_b0 < 0 or u_b1 < 0
  echo "error: U was not read"
  quit 1
end
let du_in = (u_a1 - u_a0)*1000
let du_ref = (u_b1 - u_b0)*1000
echo "float_step_cm_in_mv = $&du_in"
echo "float_step_in_ref_mv = $&du_ref"

* interlock: S_IN asked for while S_CM is closed, then S_IN and S_REF asked for together
let closed = (g_in gt gon) + (g_ref gt gon) + (g_cm gt gon)
let blocked = -1
let closed_most = -1
let g_in_end = -1
let g_ref_end = -1
meas tran blocked max g_in from=1601n to=1750n
meas tran closed_most max closed from=1300n to=2600n
meas tran g_in_end find g_in at=2590n
meas tran g_ref_end find g_ref at=2590n
if blocked < 0 or closed_most < 0 or g_in_end < 0 or g_ref_end < 0
  echo "error: the interlock was not read"
  quit 1
end
let blocked_us = blocked*1e6
echo "blocked_max_us = $&blocked_us"
echo "closed_most = $&closed_most"
let winners = (g_in_end gt gon) + (g_ref_end gt gon)
echo "winners = $&winners"
echo "ron_in_kohm = $ron_in"
echo "ron_ref_kohm = $ron_ref"
echo "ron_cm_kohm = $ron_cm"
echo "ron_kohm = $ron_worst"
quit 0
.endc

.end
