KAZBO heavy load: 100 mV TEG, 20 uA load, kick rail removed at 1 us
* ==============================================================================
* heavy.sp                 regulation at heavy load
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.1 iload=20u kick={vdd} kick_off=1u
.include env.spice
.include start.spice
.include latch_vout.spice

.tran 1n 16u
.include record.spice
.end
