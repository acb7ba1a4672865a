KAZBO overload and return: 50 mV TEG, 20 uA down to 1.1 V, then 1 uA
* ==============================================================================
* overload_long.sp         overload to the floor and the return to 1.74 V
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice
.include overload_load.spice

.tran 1n 250u
.include record.spice

* ------------------------------------------------------------------------------
* Return from the release to 1.74 V
* ------------------------------------------------------------------------------
.control
meas tran released when v(held)=0.5 fall=1
meas tran recovered when v(vout)=1.74 rise=1 td=$&released
let recovery_us = (recovered - released) * 1e6
print recovery_us
.endc
.end
