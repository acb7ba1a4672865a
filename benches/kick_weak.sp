KAZBO weak kick rail: 75 mV TEG, 10 uA load, a droop to 1.13 V with a 0.9 V kick rail
* ==============================================================================
* kick_weak.sp              droop with a kick rail below VOUT
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick={0.9 + 0} kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

* The droop of the kick-lost bench, to about 1.13 V, below the hand-over
* level at every corner. The kick rail stays below VOUT throughout, so the
* control must stay on VOUT.
iextra vout 0 pwl(0 0 5u 0 5.1u 90u 13u 90u 13.1u 0)

.options trtol=40
.tran 5n 45u
.include record.spice
.end
