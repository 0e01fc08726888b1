* UMBIC 10-bit dual-slope ADC with auto-zero

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ctrl.spice

.subckt umbic vin vcm vrefn ibias clk rst_n len code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 eoc ovr unr avdd avss dvdd

XBIAS ibias vbn vbo vb avdd avss bias
XSENSE dvdd off vbn avdd avss dvdd_sense

* controller phases up to AVDD
XUPIN s_in s_in_h s_in_hb off dvdd avdd avss lvlup
XUPREF s_ref s_ref_h s_ref_hb off dvdd avdd avss lvlup
XUPCM s_cm s_cm_h s_cm_hb off dvdd avdd avss lvlup
XUPAZN azn azn_h azn_hb off dvdd avdd avss lvlup
XUPAZX azx azx_h azx_hb off dvdd avdd avss lvlup
XUPOOS oos oos_h oos_hb off dvdd avdd avss lvlup
XUPSTB strobe strobe_h strobe_hb off dvdd avdd avss lvlup

XMUX vin vrefn vcm u s_in_h s_in_hb s_ref_h s_ref_hb s_cm_h s_cm_hb avdd avss inmux
XINT u vint vcm vbo azn_h azn_hb azx_h azx_hb avdd avss integrator
XDLY strobe_h strobe_l vbn avdd avss delay
XCMP vint vcm vbn vb oos_h oos_hb strobe_l latched avdd avss comparator
XDOWN latched comp dvdd avss lvldn

* estimated wire loads, about 0.05 fF/um for a narrow Metal2 line over the substrate
* U: mux to Rint and Cff, 200 um
CWU u avss 10f
* VINT: op-amp output to Cint, S_azx and the preamp, 300 um
CWVINT vint avss 15f
* VCM: pin to the mux, op-amp, S_azn and preamp, 500 um
CWVCM vcm avss 25f
* bias lines: vbn to every block, 1000 um; vb to the latch, 200 um
CWVBN vbn avss 50f
* vbo: bias cell to the op-amp, 300 um
CWVBO vbo avss 15f
CWVB vb avss 10f
* phase lines, level shifters to the mux, the switches and the latch, 300 um each
CWSIN s_in_h avss 15f
CWSINB s_in_hb avss 15f
CWSREF s_ref_h avss 15f
CWSREFB s_ref_hb avss 15f
CWSCM s_cm_h avss 15f
CWSCMB s_cm_hb avss 15f
CWAZN azn_h avss 15f
CWAZNB azn_hb avss 15f
CWAZX azx_h avss 15f
CWAZXB azx_hb avss 15f
CWOOS oos_h avss 15f
CWOOSB oos_hb avss 15f
CWSTB strobe_l avss 15f
CWOFF off avss 15f

XCTRL clk rst_n len comp s_in s_ref s_cm azn azx oos strobe code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 eoc ovr unr dvdd ctrl

.ends umbic
