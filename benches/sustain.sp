KAZBO sustain: 35 mV TEG, no load, no kick rail
* ==============================================================================
* sustain.sp               self-sustaining at 35 mV
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.035 iload=0 kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

.tran 1n 14u
.include record.spice
.end
