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

* A 2 ns step and a looser truncation tolerance halve the run time or better.
* This bench reads VOUT alone, whose minimum moved by 2.1 mV or less at the
* three corners (README, section 8). The light and heavy benches keep the
* defaults, which their turn-off shares need.
.options trtol=14
.tran 2n 103u
.include record.spice
.end
