KAZBO hold-up: 50 mV TEG, 1 uA load, kick rail removed at 2 us
* ==============================================================================
* holdup.sp                regulation after the kick rail goes
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick={vdd} kick_off=2u
.include env.spice
.include start.spice
.include latch_vout.spice

.tran 1n 103u
.include record.spice
.end
