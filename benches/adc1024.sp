UMBIC whole converter, one 1024-count conversion near zero
* Transistor-level converter with the controller in d_cosim, fed from the ISFET model, for the
* lowest codes, where the charge through Cff at the start of DE matters most.

.param vsig=0.002 long_mode=1
.csparam tstop=1110u counts=1024

.include $ROOT/benches/conversion.spice

.end
