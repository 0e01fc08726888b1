* UMBIC 10-bit dual-slope ADC with auto-zero

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ctrl.spice

.subckt umbic vin vcm vrefn ibias clk rst_n len code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 eoc ovr unr avdd avss dvdd

XBIAS ibias vbn vb avdd avss bias

* controller phases up to AVDD
XUPIN s_in s_in_h s_in_hb dvdd avdd avss lvlup
XUPREF s_ref s_ref_h s_ref_hb dvdd avdd avss lvlup
XUPCM s_cm s_cm_h s_cm_hb dvdd avdd avss lvlup
XUPAZN azn azn_h azn_hb dvdd avdd avss lvlup
XUPAZX azx azx_h azx_hb dvdd avdd avss lvlup
XUPOOS oos oos_h oos_hb dvdd avdd avss lvlup
XUPSTB strobe strobe_h strobe_hb dvdd avdd avss lvlup

XMUX vin vrefn vcm u s_in_h s_in_hb s_ref_h s_ref_hb s_cm_h s_cm_hb avdd avss inmux
XINT u vint vcm vbn azn_h azn_hb azx_h azx_hb avdd avss integrator
XCMP vint vcm vbn vb oos_h oos_hb strobe_h latched avdd avss comparator
XDOWN latched comp dvdd avss lvldn

XCTRL clk rst_n len comp s_in s_ref s_cm azn azx oos strobe code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 eoc ovr unr dvdd ctrl

.ends umbic
