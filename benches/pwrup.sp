UMBIC power-up: AVDD with DVDD held at 0, a conversion, then DVDD lost in INT
* AVDD ramps over 10 us while DVDD stays at 0 until 50 us, so the level shifters sit without
* their inputs, and the conversion that follows must read right. DVDD then falls at 236 us,
* inside the next conversion's INT, where S_in is closed. The current out of the ISFET output
* into VIN is read while DVDD is absent, in both cases.

.param vsig=0.5 long_mode=0
.csparam tstop=281u counts=64 stop_at_eoc=0

.include $ROOT/benches/conversion.spice

* after the include, whose defaults these replace
.param avdd_rise=10u dvdd_on=50u dvdd_off=236u

.control
let iin = (v(drive) - v(vin)) / 10k
meas tran up_max max iin from=20u to=50u
meas tran up_min min iin from=20u to=50u
meas tran down_max max iin from=256u to=281u
meas tran down_min min iin from=256u to=281u
let iin_na = max(max(abs(up_max), abs(up_min)), max(abs(down_max), abs(down_min))) * 1e9
echo "iin_off_na = $&iin_na"
.endc

.end
