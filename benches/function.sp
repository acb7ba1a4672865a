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

* A 2 ns step and a looser truncation tolerance halve the run time or better.
* This bench reads VOUT alone, whose mean moved by 2 mV or less at the three
* corners (README, section 8). The light and heavy benches keep the defaults,
* which their turn-off shares need.
.options trtol=14
.tran 2n 14u
.include record.spice
.end
