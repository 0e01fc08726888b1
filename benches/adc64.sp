UMBIC whole converter, one 64-count conversion
* Transistor-level converter with the controller in d_cosim, fed from the ISFET model.

.param vsig=0.25 long_mode=0
.csparam tstop=173u counts=64 stop_at_eoc=1

.include $ROOT/benches/conversion.spice

.end
