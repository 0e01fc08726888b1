UMBIC model parameter: the mux's close delay at the start of INT and of DE
* The controller's phases at DVDD with 1 ns edges through their level shifters to the mux on its
* converter load. Each hand-over comes at one edge, and U moves once the new switch has closed:
* the time from the phase edge to U's midpoint is the delay with which INT and DE start.

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
voff off 0 0
vcmsource vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vrefsource vrefn_s 0 {vdd/2-1.024}
rrefn vrefn_s vrefn 1k
vinsource vin_s 0 {vdd/2+0.5}
rin vin_s vin 10k

* S_CM to S_IN at 200 ns, S_IN to S_REF at 700 ns
vphin ph_in 0 pwl(0 0 200n 0 201n {dvdd} 700n {dvdd} 701n 0)
vphref ph_ref 0 pwl(0 0 700n 0 701n {dvdd})
vphcm ph_cm 0 pwl(0 {dvdd} 200n {dvdd} 201n 0)

xupin ph_in s_in s_in_b off dvdd avdd 0 lvlup
xupref ph_ref s_ref s_ref_b off dvdd avdd 0 lvlup
xupcm ph_cm s_cm s_cm_b off dvdd avdd 0 lvlup
cwsin s_in 0 15f
cwsinb s_in_b 0 15f
cwsref s_ref 0 15f
cwsrefb s_ref_b 0 15f
cwscm s_cm 0 15f
cwscmb s_cm_b 0 15f

xmux vin vrefn vcm u s_in s_in_b s_ref s_ref_b s_cm s_cm_b avdd 0 inmux
cwu u 0 10f
xrint u n 0 rint
xcff u n 0 cff
vsum n vcm_s 0

.option method=gear reltol=1e-4
.control
save v(u) v(ph_in) v(ph_ref) v(vcm_s) v(vin_s) v(vrefn_s) v(dvdd)
tran 0.5n 1.2u 0 2n
let half = v(dvdd)[0] / 2
let u_int = (v(vcm_s)[0] + v(vin_s)[0]) / 2
let u_de = (v(vin_s)[0] + v(vrefn_s)[0]) / 2
let t_in = 0
let t_ref = 0
let u_in = 0
let u_ref = 0
meas tran t_in when v(ph_in)=half rise=1
meas tran u_in when v(u)=u_int rise=1
meas tran t_ref when v(ph_ref)=half rise=1
meas tran u_ref when v(u)=u_de fall=1
if t_in = 0 | u_in = 0 | t_ref = 0 | u_ref = 0
  echo "error: a hand-over was not seen on U"
  quit 1
end
let int_delay = u_in - t_in
let de_delay = u_ref - t_ref
echo "mux_int_delay_s = $&int_delay"
echo "mux_de_delay_s = $&de_delay"
.endc
.end
