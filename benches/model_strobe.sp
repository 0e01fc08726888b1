UMBIC model parameter: the strobe delay
* The controller's strobe at DVDD, 1 ns edges, through its level shifter and the delay cell to the
* latch's clock input. Each rise's delay is printed, and the bench script keeps the latest.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias
voff off 0 0

* strobe high in the low half of each clock, from 0.5 us on
vstrobe strobe 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)

xup strobe strobe_h strobe_hb off dvdd avdd 0 lvlup
xdly strobe_h strobe_l vbn avdd 0 delay
cwire strobe_l 0 15f

* the latch as the delay cell's load, its inputs 5 mV apart about VB
vapart latp vb 5m
xlat latp vb strobe_l 0 avdd vb vbn q avdd 0 latch

.option method=gear reltol=1e-4
.control
tran 1n 6.4u
let half_in = v(dvdd)[0] / 2
let half_out = v(avdd)[0] / 2
foreach edge 2 3 4 5 6
  let t_in = 0
  let t_out = 0
  meas tran t_in when v(strobe)=half_in rise=$edge
  meas tran t_out when v(strobe_l)=half_out rise=$edge
  if t_in = 0 | t_out = 0
    echo "error: strobe edge $edge not found"
    quit 1
  end
  let delay = t_out - t_in
  echo "strobe_delay_$edge = $&delay"
end
.endc
.end
