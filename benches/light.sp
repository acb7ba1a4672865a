KAZBO light load: 50 mV TEG, 1 uA load, no kick rail
* ==============================================================================
* light.sp                 regulation at light load
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start.spice
.include forced_kick.spice
.include forced_on.spice

.tran 1n 14u
.include record.spice
.end
