KAZBO overload: 50 mV TEG, 20 uA down to 1.1 V, then 1 uA, no kick rail
* ==============================================================================
* overload.sp              overload from regulation to the floor
* ==============================================================================
* The run covers the fall from regulation to the release at 1.1 V. With the
* rectifier below the hold-off level the fall slows, and the release came at
* 63.8 to 74.6 us at the three corners. The return to 1.74 V runs outside
* CI, in overload_long.sp.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice
.include overload_load.spice

.tran 1n 90u
.include record.spice
.end
