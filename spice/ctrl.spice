* UMBIC controller: umbic_ctrl under Icarus in d_cosim, with XSPICE bridges to the analog side

.subckt ctrl clk rst_n len comp s_in s_ref s_cm azn azx oos strobe code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 eoc ovr unr dvdd

* The bridge levels follow the dvdd parameter, which is set per corner. The dvdd pin is not
* connected inside and draws no current, because logic current is not counted.

* inputs, 1 ns delay
ain [clk rst_n len comp] [dclk drst_n dlen dcomp] ctrl_in
.model ctrl_in adc_bridge in_low={0.35*dvdd} in_high={0.65*dvdd} rise_delay=1n fall_delay=1n

* controller, 1 ns output delay
acore [dclk drst_n dlen dcomp]
+ [ds_in ds_ref ds_cm dazn dazx doos dstrobe dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3
+ dcode2 dcode1 dcode0 deoc dovr dunr] ctrl_core
.model ctrl_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/umbic_ctrl.vvp"] delay=1n

* outputs, 1 ns edges
aout [ds_in ds_ref ds_cm dazn dazx doos dstrobe dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3
+ dcode2 dcode1 dcode0 deoc dovr dunr]
+ [s_in s_ref s_cm azn azx oos strobe code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ eoc ovr unr] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} input_load=1e-15
+ t_rise=1n t_fall=1n

.ends ctrl
