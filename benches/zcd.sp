KAZBO detector: trip point and delay on a falling LX ramp
* ==============================================================================
* zcd.sp                    detector trip current and delay
* ==============================================================================
* The detector is enabled and sensing throughout. LX falls towards VOUT at
* 7 mV/ns, the rate of 0.175 mA/ns through 40 ohm.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/kazbo_zcd.spice
.include ../ip/kazbo_bias.spice

vout  vout  0 {1.8 + 0}
vlx   lx    0 pwl(0 1.9 20n 1.9 40n 1.76)
ven   en    0 {1.8 + 0}
vsns  sense 0 {1.8 + 0}
xbias vout vbn vbp 0 kazbo_bias
xzcd  lx vout en sense vbn pos lxhi 0 kazbo_zcd

.control
set num_threads=1
dc vlx 1.75 1.90 0.0005
meas dc vtrip when v(pos)=0.9 rise=1
let trip_mv = (vtrip - 1.8) * 1000
print trip_mv
tran 20p 40n
meas tran tfire when v(pos)=0.9 fall=1
let lx_at_fire = 1.9 - (tfire - 20n) * 7e6
let fire_mv = (lx_at_fire - 1.8) * 1000
let delay_ns = (dc1.vtrip - lx_at_fire) / 7e6 * 1e9
print fire_mv
print delay_ns
.endc
.end
