* UMBIC converter on its bench: references, bias, ISFET input, clock, reset and loaded outputs

.include $ROOT/spice/umbic.spice
.include $ROOT/benches/isfet.spice

* supplies; a power-up deck ramps AVDD over avdd_rise, holds DVDD at 0 until dvdd_on and can
* drop it again at dvdd_off, and the logic's clock and reset then start t_logic later
.param avdd_rise=0 dvdd_on=0 dvdd_off=1
.param t_logic={dvdd_on > 0 ? dvdd_on + 5u : 0}
vavdd avdd 0 pwl(0 {avdd_rise > 0 ? 0 : vdd} {avdd_rise + 1n} {vdd})
vdvdd dvdd 0 pwl(0 {dvdd_on > 0 ? 0 : dvdd} {dvdd_on + 1n} {dvdd_on > 0 ? 0 : dvdd} {dvdd_on + 2u} {dvdd}
+ {dvdd_off} {dvdd} {dvdd_off + 2u} 0)

* references, each through 1 kOhm
vcmsource vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vrefsource vrefn_s 0 {vdd/2-1.024}
rrefn vrefn_s vrefn 1k

* bias input, 10 uA from AVDD with 10 MOhm across
ibias avdd ibias 10u
rbias avdd ibias 10meg

* ISFET model, vsig above VCM, stepping by vstep at tstep and back at tback where a deck sets them
.param vstep=0 tstep=1 tback=2
vsig drive vcm_s pwl(0 {vsig} {tstep} {vsig} {tstep+0.1u} {vsig+vstep} {tback} {vsig+vstep}
+ {tback+0.1u} {vsig})
xisfet vin drive isfet

* 1 MHz clock, reset released between edges, LEN from long_mode
vclk clk_s 0 pulse(0 {dvdd} {t_logic + 0.5u} 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {t_logic + 2.25u} 0 {t_logic + 2.255u} {dvdd})
rrst rst_s rst_n 1k
vlen len_s 0 {long_mode*dvdd}
rlen len_s len 1k

xdut vin vcm vrefn ibias clk rst_n len code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 eoc ovr unr avdd 0 dvdd umbic

* output pins loaded as by an on-chip receiver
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

* EOC delayed by about 0.7 us, so that a deck can end its run once the code has been read
reocdelay eoc eoc_delayed 600k
ceocdelay eoc_delayed 0 1p

* The controller's outputs read 0 at the operating point, before d_cosim has run, so the
* auto-zero switches and S_oos are open there and CAZ, Cint and the Coos plates have no DC
* path. These nodes are set for the operating point only. Reset closes the switches at once,
* and the 32 clocks of AZ settle them.
.ic v(xdut.xint.x)={vdd/2} v(xdut.xint.n)={vdd/2} v(xdut.xcmp.latp)={vdd/2} v(xdut.xcmp.latn)={vdd/2}
