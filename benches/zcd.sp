KAZBO detector: trip current and delay on a falling inductor current
* ==============================================================================
* zcd.sp                    detector trip point and delay
* ==============================================================================
* The inductor current flows through the real high-side switch into a 1.8 V
* VOUT. The gate opens twice and the second phase is measured, so the
* detector starts from the state a previous phase left. The ramp falls at
* 0.175 mA/ns, the inductor's slope with VOUT at 1.8 V. The first phase and the
* first 10 ns of the second are left out, because the trip is blanked there.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/kazbo_zcd.spice
.include ../ip/kazbo_hs_switch.spice

vout  vout    0 {1.8 + 0}
vhsg  gate_in 0 dc 0 pwl(0 1.8 5n 1.8 5.5n 0 45n 0 45.5n 1.8 105n 1.8 105.5n 0)
rhsg  gate_in hs_gate 100
iind  0       lx dc 1m pwl(0 3m 20n 3m 42.86n -1m 50n -1m 51n 3m 120n 3m 142.86n -1m)
xhs   lx vout hs_gate hs_on 0 kazbo_hs_switch
chs   hs_on   0 10f
xzcd  lx vout hs_gate pos lxhi 0 kazbo_zcd
cpos  pos     0 5f

* The delay reads the ramp's own current, so the detector's supply current
* from VOUT stays out of it.
.save v(pos) v(lx) @iind[current]

.control
set num_threads=1
dc iind 3m -1m -5u
meas dc itrip when v(pos)=0.9 fall=1
meas dc vtrip find v(lx) when v(pos)=0.9 fall=1
tran 10p 145n
meas tran tfire when v(pos)=0.9 fall=1 td=115n
meas tran ifire find @iind[current] at=tfire
let trip_ua = dc1.itrip * 1e6
let trip_mv = (dc1.vtrip - 1.8) * 1000
let fire_ua = ifire * 1e6
let delay_ns = (dc1.itrip - ifire) / 0.175e-3
print trip_ua trip_mv fire_ua delay_ns
.endc
.end
