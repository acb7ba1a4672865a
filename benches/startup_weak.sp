KAZBO weak start-up: 50 mV TEG, 1 uA load, 1.1 V kick rail, VOUT from 0
* ==============================================================================
* startup_weak.sp           start-up at 50 mV through the hand-over
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick={1.1 + 0} kick_off=1
.include env.spice

.tran 1n 300u uic
.include record.spice
.end
