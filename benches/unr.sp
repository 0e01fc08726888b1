UMBIC under-range, a 64-count conversion below VCM and then one of VCM + 0.5 V
* The first conversion must skip DE and read UNR with code 0. The ISFET output steps to
* VCM + 0.5 V during the next AZ, where S_in is open, and that conversion must read right.

.param vsig=-0.1 long_mode=0
.csparam tstop=229u counts=64 stop_at_eoc=0

.include $ROOT/benches/conversion.spice

* after the include, whose defaults these replace; the first EOC comes near 98 us
.param vstep={0.5 - vsig} tstep=110u

.include $ROOT/benches/next_conversion.spice

.end
