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

* This bench reads VOUT alone, so it runs with a 5 ns step limit and a
* truncation tolerance of 40, which halve its run time against 2 ns and 14
* (README, section 8). The light and heavy benches keep 1 ns and the
* default, which their turn-off shares need.
.options trtol=40
.tran 5n 103u
.include record.spice
.end
