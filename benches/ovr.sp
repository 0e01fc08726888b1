UMBIC over-range, a 64-count conversion above full scale and then one of VCM + 0.5 V
* The first conversion must run DE for all 64 counts and read OVR with code 63. The ISFET output
* steps to VCM + 0.5 V during the next AZ, where S_in is open, and that conversion must read right.

.param vsig=1.1 long_mode=0
.csparam tstop=293u counts=64 stop_at_eoc=0

.include $ROOT/benches/conversion.spice

* after the include, whose defaults these replace; the first EOC comes near 162 us
.param vstep={0.5 - vsig} tstep=173u

.include $ROOT/benches/next_conversion.spice

.end
