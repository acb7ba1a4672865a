KAZBO function: 75 mV TEG, 10 uA load, kick rail at the corner's rail
* ==============================================================================
* function.sp              whole converter in regulation
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick={vdd} kick_off=1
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
