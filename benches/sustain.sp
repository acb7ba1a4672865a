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

* This bench reads VOUT alone, so it runs with a 5 ns step limit and a
* truncation tolerance of 40, which halve its run time against 2 ns and 14
* (README, section 8). The light and heavy benches keep 1 ns and the
* default, which their turn-off shares need.
.options trtol=40
.tran 5n 14u
.include record.spice
.end
