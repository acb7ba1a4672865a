KAZBO start-up: 100 mV TEG, 1 uA load, 1.1 V kick rail, VOUT from 0
* ==============================================================================
* startup.sp               start-up from the kick rail
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.1 iload=1u kick={1.1 + 0} kick_off=1
.include env.spice

* The run ends at 45 us, past the 30 to 35 us that start-up takes at
* the three corners. A start-up slower than that reads as a failure.
* A 2 ns step and a looser truncation tolerance halve the run time or better.
* This bench reads VOUT alone, whose start-up time moved by 0.001 us or less
* at the three corners (README, section 8). The light and heavy benches keep
* the defaults, which their turn-off shares need.
.options trtol=14
.tran 2n 45u uic
.include record.spice
.end
