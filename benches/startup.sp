KAZBO start-up: 100 mV TEG, 1 uA load, 1.1 V kick rail, VOUT from 0
* ==============================================================================
* startup.sp               start-up from the kick rail
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.1 iload=1u kick={1.1 + 0} kick_off=1
.include env.spice

* The run ends at 80 us. With the switch drain's PNP in, start-up takes 42
* to 62 us at the three corners, and a start-up slower than 80 us reads as
* a failure. This bench reads VOUT, VDDC and LX alone, so it runs with a
* 5 ns step limit and a truncation tolerance of 40, which halve its run time
* against 2 ns and 14 (README, section 8). The light and heavy benches keep
* 1 ns and the default, which their turn-off shares need.
.options trtol=40
.tran 5n 80u uic
.include record.spice
.end
