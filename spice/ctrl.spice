* UMBIC controller: umbic_ctrl under Icarus in d_cosim, with XSPICE bridges to the analog side

.subckt ctrl clk rst_n len comp s_in s_ref s_cm azn azx oos strobe code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 eoc ovr unr dvdd

* The input thresholds follow the dvdd parameter, which is set per corner. The outputs follow the
* dvdd pin, which draws no current, because logic current is not counted.

* inputs, 1 ns delay
ain [clk rst_n len comp] [dclk drst_n dlen dcomp] ctrl_in
.model ctrl_in adc_bridge in_low={0.35*dvdd} in_high={0.65*dvdd} rise_delay=1n fall_delay=1n

* controller, 1 ns output delay
acore [dclk drst_n dlen dcomp]
+ [ds_in ds_ref ds_cm dazn dazx doos dstrobe dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3
+ dcode2 dcode1 dcode0 deoc dovr dunr] ctrl_core
.model ctrl_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/umbic_ctrl.vvp"] delay=1n

* outputs, 1 ns edges, at the level of the dvdd pin so that unpowered logic reads 0
aout [ds_in ds_ref ds_cm dazn dazx doos dstrobe dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3
+ dcode2 dcode1 dcode0 deoc dovr dunr]
+ [us_in us_ref us_cm uazn uazx uoos ustrobe ucode9 ucode8 ucode7
+ ucode6 ucode5 ucode4 ucode3 ucode2 ucode1 ucode0 ueoc uovr uunr] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=1n t_fall=1n
bs_in s_in 0 v=v(us_in)*v(dvdd)
bs_ref s_ref 0 v=v(us_ref)*v(dvdd)
bs_cm s_cm 0 v=v(us_cm)*v(dvdd)
bazn azn 0 v=v(uazn)*v(dvdd)
bazx azx 0 v=v(uazx)*v(dvdd)
boos oos 0 v=v(uoos)*v(dvdd)
bstrobe strobe 0 v=v(ustrobe)*v(dvdd)
bcode9 code9 0 v=v(ucode9)*v(dvdd)
bcode8 code8 0 v=v(ucode8)*v(dvdd)
bcode7 code7 0 v=v(ucode7)*v(dvdd)
bcode6 code6 0 v=v(ucode6)*v(dvdd)
bcode5 code5 0 v=v(ucode5)*v(dvdd)
bcode4 code4 0 v=v(ucode4)*v(dvdd)
bcode3 code3 0 v=v(ucode3)*v(dvdd)
bcode2 code2 0 v=v(ucode2)*v(dvdd)
bcode1 code1 0 v=v(ucode1)*v(dvdd)
bcode0 code0 0 v=v(ucode0)*v(dvdd)
beoc eoc 0 v=v(ueoc)*v(dvdd)
bovr ovr 0 v=v(uovr)*v(dvdd)
bunr unr 0 v=v(uunr)*v(dvdd)

.ends ctrl
