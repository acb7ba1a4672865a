KAZBO overload: 50 mV TEG, 20 uA down to 1.1 V, then 1 uA, no kick rail
* ==============================================================================
* overload.sp              overload from regulation to the floor
* ==============================================================================
* The run covers the fall from regulation to the release at 1.1 V, which
* came at 51.7 to 55.5 us at the three corners (overload_long.sp, commit
* 6b99904). The return to 1.74 V takes 110 to 150 us more and runs outside
* CI, in overload_long.sp.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice
.include overload_load.spice

.tran 1n 58u
.include record.spice
.end
