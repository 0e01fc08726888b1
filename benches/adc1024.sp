UMBIC whole converter, one 1024-count conversion
* Transistor-level converter with the controller in d_cosim, fed from the ISFET model. CI runs
* the lowest codes, where the charge through Cff at the start of DE matters most; the stop time
* follows the code expected, so a near-full-scale input converts too.

.param vsig=0.002 long_mode=1
.csparam tstop={1068u + 1000u*vsig + 40u} counts=1024 stop_at_eoc=1

.include $ROOT/benches/conversion.spice

.end
